================================
sokbias mismatch over 30 samples
================================

1. Run
======

The sign-off run judges the fall-delay mismatch on 5 samples at DSET 0 and
3, where the worst of the first cut (3.69% at DSET 3, schematic) stood
close to the 4% stretch limit. A longer draw was made outside CI with::

    make mc SEED=7 SAMPLES=30

which runs the mismatch bench at tt with 30 samples at DSET 0 and 30 at
DSET 3, and the test pin bench with 30 samples, with the reference and
master extracted and the pixel, pixbias, injector and test mirror on the
schematic (Gear integration). The run was made once, while other runs
shared the machine.

The matching run before drawing, ``make mc SEED=7 SAMPLES=30
SCHEMATIC=1``, was not made: the run above took about an hour and a half of the
machine, and the time went to the runs of the sign-off. The only
schematic figure before drawing is therefore the 5-sample one of the first
cut.

2. Results
==========

========= ================ ========= ========= ========= ==================
DSET      Samples with a   Mean      Worst     Least     Over the 4%
          figure           sigma     sigma     sigma     stretch limit
========= ================ ========= ========= ========= ==================
0         27 of 30         3.16 %    4.16 %    2.55 %    1 of 27
3         23 of 30         3.49 %    4.60 %    2.69 %    2 of 23
========= ================ ========= ========= ========= ==================

Every sample with a figure meets the 6% limit of the specification; three
of the 50 miss the 4% stretch limit. The test pin copy error over its 30
samples is at most 1.24%, against 2%.

Ten of the 60 mismatch runs gave no figure:

- six stopped in the operating point, which failed in gmin and source
  stepping and then in the transient operating point (DSET 0: samples
  70013 and 70030; DSET 3: samples 70004, 70006, 70012 and 70018);
- three stopped in the transient with "timestep too small" at 26.1 us to
  26.6 us, about when R rises back after light-off (25 us to 26 us in the
  light-step plot of the datasheet) (DSET 3: samples 70008, 70010
  and 70026);
- one (DSET 0, sample 70016) was stopped by the bench's 20-minute limit
  while the machine was loaded, with its operating point done.

The stops are of the kind of design note 4.3. The mean and worst above are
of the samples that went through only; a sample that stopped has no figure
and may lie above them.
