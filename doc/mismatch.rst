===========================
sokbias fall-delay mismatch
===========================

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

The matching run with the reference and master on their schematics was
made later, after the drawing, with::

    make mc SEED=7 SAMPLES=30 SCHEMATIC=1

on the same row, tools and settings; every other part of the netlist is
the same. It took 43 minutes on six of the machine's eight cores, while
two other runs shared it. Both are of earlier pixels.

2. Sources of the spread
========================

2.1 Budget by device group
--------------------------

The kit draws a device's threshold, mobility and size mismatch only where
its instance parameter mm_ok is 1. ``make budget`` runs the mismatch bench
at tt, DSET 0 and 3, with seed 7 and 5 samples, once with every device
drawing mismatch and once for each group below alone, the block netlists
of every other device being written with mm_ok=0 (scripts/budget.py).
The kit's standard cells (the XOR and AND gates of each pixel and the
capture-flop loads of the bench) and the devices written in the row
netlist itself (the copy of a neighbour's FPN input on FP0) keep their
mismatch in every run. Each share is the pooled variance of the 16 fall
delays about their row mean, over the samples that completed, divided by
that of the run with every device drawing.

The budget was run on 2026-12-22 on the pixel before the retune of
section 2.3 (commit f3d5895 with the reference and master merged, the
pixbias on its schematic), 84 runs at the sign-off's 20 ns step in 44
minutes on six cores. The following table gives the result.

========== =========================================== ===== ======= ======= =======
Group      Devices                                     DSET  Samples Sigma   Share
========== =========================================== ===== ======= ======= =======
all        every device                                0     5       2.79 %  100 %
pd_pair    photodiode load M1 and F stage M2           0     5       2.70 %  94 %
ps_pair    F load M5 and the PS diode of pixbias       0     5       0.87 %  10 %
ps_leg     PS leg of the master, sink and cascode      0     5       0.78 %  8 %
f_cap      F node capacitor C1                         0     5       0.09 %  0.1 %
f_inverter starved inverter and restoring stage on F   0     5       0.39 %  2 %
rest       every other device of the blocks            0     5       0.23 %  0.7 %
sum        the six groups alone                        0             2.98 %  114 %
all        every device                                3     5       3.07 %  100 %
pd_pair    photodiode load M1 and F stage M2           3     5       2.91 %  90 %
ps_pair    F load M5 and the PS diode of pixbias       3     5       1.19 %  15 %
ps_leg     PS leg of the master, sink and cascode      3     4       1.01 %  11 %
f_cap      F node capacitor C1                         3     4       0.10 %  0.1 %
f_inverter starved inverter and restoring stage on F   3     5       0.42 %  2 %
rest       every other device of the blocks            3     4       0.24 %  0.6 %
sum        the six groups alone                        3             3.34 %  118 %
========== =========================================== ===== ======= ======= =======

Three runs stopped with "timestep too small" at 20.60 us to 20.69 us, while
the pixels recover after light-off (DSET 3: sample 70003 of ps_leg, 70002
of f_cap, 70004 of rest), and are left out of their groups. The run with
every device drawing reproduces the first five samples of ``make mc SEED=7
SAMPLES=30`` (section 3) to the printed digit.

The shares add up to 114% and 118%, not to 100%. A group alone draws
other random numbers than in the run with every device, because a device
with mm_ok=0 draws none, so each share is a ratio of two independent
estimates. Each variance rests on 60 to 75 degrees of freedom, about 16%
one sigma, and the sum of the shares lies within that of 100%. The
photodiode pair dominates at both settings.

2.2 Expected terms from device areas
------------------------------------

The fall delay at F follows from the light-off integral of design note
3.6: F starts to rise once the F stage's copy of the decaying photodiode
current falls below the F load current, and then charges C_F to VDD/2.
A device moves the delay through the current that it sets. The kit gives
each lv MOS a threshold sigma of A_VT/sqrt(WL) (3.9 mV um for nMOS, 2.2
mV um for pMOS), a current-factor sigma of 0.5% um (nMOS) or 0.33% um
(pMOS) over sqrt(WL), and a width sigma of 4 nm, and the cmim an area
sigma of 1% um over sqrt(WL). scripts/mismatch_terms.py (run by ``make
budget``) takes the delay's sensitivity to each term from one pixel with
its pixbias on ideal legs: a 1 mV source in series with the device's gate
for the threshold, and the device's width raised by 1% for the current
factor and width. The master's PS leg enters through the PS leg current,
with gm/Id read on a diode of the leg's size. Each term's delay sigma is
its sensitivity times its spread, and the terms add in squares. The
following table gives the terms of the pixel before the retune at DSET 0
(first line) and DSET 3 (second line).

======== =================================== ======= ========= ======== ========= ========
Group    Device                              Area    Vt sigma  Delay    Current   Delay
                                             (um2)   (mV)      per mV   factor    sigma
                                                                        sigma
======== =================================== ======= ========= ======== ========= ========
pd_pair  photodiode load M1, 0.25/10 um      2.5     2.47      -0.82 %  1.63 %    2.10 %
                                                               -0.91 %            2.26 %
pd_pair  F stage M2, 0.25/10 um              2.5     2.47      0.77 %   1.63 %    1.96 %
                                                               0.83 %             2.07 %
ps_pair  F load M5, 2/20 um                  40      0.35      1.68 %   0.21 %    0.61 %
                                                               2.43 %             0.86 %
ps_pair  PS diode of pixbias, 2/20 um        40      0.35      -1.66 %  0.21 %    0.60 %
                                                               -2.37 %            0.84 %
ps_leg   PS leg sink of the master, 2/40 um  80      0.44      -2.00 %  0.21 %    0.89 %
                                                               -2.61 %            1.16 %
f_cap    F node capacitor C1, 3 by 3 um      9       \-        \-       0.33 %    0.09 %
                                                                                  0.10 %
======== =================================== ======= ========= ======== ========= ========

The expected group sigmas are then 2.87% and 3.06% for the photodiode
pair, 0.86% and 1.21% for the F load pair, 0.89% and 1.16% for the PS
leg, and 0.08% and 0.10% for the capacitor, 3.13% and 3.49% in all at
DSET 0 and 3. The measured group sigmas of section 2.1 lie within 15% of
these, and the whole within 12%. The analysis has no term for the starved
inverter and restoring stage on F, whose 0.4% the budget measured. They
load F only through their gates, and the path by which their mismatch
reaches the crossing of F was not traced.

The photodiode pair dominates because both of its devices are small
(2.5 um2, chosen to keep the gate on the photodiode node low, design notes
3.5 and 3.6) and because a threshold step of the pair changes the
photodiode current that F must wait for exponentially. A larger pair
lowers its threshold sigma by the square root of its area, but its gate
adds to the photodiode node, which both lengthens the part of the delay
that the photodiode current sets (raising the sensitivity) and slows F's
fall on light-on, which closes the T window.

2.3 Retune
----------

The photodiode pair went from 0.25/10 um to 0.4/16 um (6.4 um2), which
cuts its threshold sigma from 2.47 mV to 1.54 mV, and the F and F' loads
went to 1.2 times their pixbias diodes (2.4 um wide) to hold the mean
fall delays at 1.03 us and 3.95 us. A larger pair (0.5/20 um) gave less
spread but closed the T window (design note 3.11, doc/open_rows.rst,
section 4). The terms of the retuned pixel (scripts/mismatch_terms.py on
commit c7b64d1) are 2.05% and 2.07% for the photodiode pair, 0.83% and
1.10% for the F load pair, 0.90% and 1.10% for the PS leg and 0.08% and
0.09% for the capacitor, 2.39% and 2.59% in all at DSET 0 and 3. The
photodiode pair still carries 64% to 73% of the expected variance, and
the F load pair and the master's PS leg 12% to 18% each. Each further halving of the
pair's threshold sigma costs four times its gate on the photodiode node.

3. Results
==========

The 20 ns half of ``make mc SEED=7 SAMPLES=30`` was run on the retuned
pixel at commit a990551 (``signoff sim signoff/sokbias.toml mismatch
--samples 30 --seed 7 --corner tt``, on three cores beside other runs,
2026-12-22), with the reference, master and pixbias merged. The four
samples that stopped at 20 ns (DSET 3: 70015, 70023, 70025 and 70029, at
20.15 us to 20.90 us, while the pixels recover after light-off) were run
again by hand from their run folders with the maximum step set to 5 ns,
and completed. The 5 ns half of the target, the test pin samples and the
master's leg spread were not run again: the retune touches only the pixel.
Commit c7b64d1 later doubled the glitch filter capacitor, which lies after
F and FBR and moves neither delay. The table gives the result.

===== ============ ========= ========= ========= ============ =========== ========== ============
DSET  Samples with Mean      Worst     Least     Over the 4%  Mean at     Worst at   Widest DIR
      a figure     sigma     sigma     sigma     stretch      FBR         FBR        excursion
===== ============ ========= ========= ========= ============ =========== ========== ============
0     30 of 30     2.29 %    3.32 %    1.54 %    0 of 30      2.10 %      3.08 %     125.8 ns
3     30 of 30     2.48 %    3.51 %    1.69 %    0 of 30      2.21 %      3.20 %     365.4 ns
===== ============ ========= ========= ========= ============ =========== ========== ============

Every sample meets the 4% stretch limit. No run needed the transient
fallback for its operating point. Over the samples that completed at
20 ns the pooled sigma of the pixels about their row means is 2.26% at
DSET 0 (480 pixels) and 2.50% at DSET 3 (416), and the furthest pixel
lies 6.7% from its row mean (``make plots``, the datasheet's spread
figure). Against the pixel before the
retune (below) the mean sigma fell by 24% and 26%, and the worst by 28%
and 32%. The retune kept the number and order of the row's devices, so the same
seed gives each pixel device the same random numbers in both tables (the
drawn pixbias takes its three in another order).

The record of the pixel before the retune follows.

``make mc SEED=7 SAMPLES=30`` was run whole on the present pixel (DIR
filter, FP0 copy) with the drawn blocks merged, at commit 6c76128, on the
idle machine's eight cores, on 2026-12-22: the mismatch and test pin
benches at 20 ns, the mismatch bench again at 5 ns, and the master's leg
spread on both netlists (section 4); 61 minutes in all. The 62 mismatch
runs at 20 ns took 224 core-minutes. Every sample has a figure at one step at
least, and none stops at both. Figures are those at 20 ns, and at 5 ns
for a sample that stopped at 20 ns.

===== ============ ========= ========= ========= ============ =========== ========== ============
DSET  Samples with Mean      Worst     Least     Over the 4%  Mean at     Worst at   Widest DIR
      a figure     sigma     sigma     sigma     stretch      FBR         FBR        excursion
===== ============ ========= ========= ========= ============ =========== ========== ============
0     30 of 30     3.00 %    4.60 %    1.89 %    3 of 30      2.62 %      3.82 %     113.6 ns
3     30 of 30     3.34 %    5.16 %    2.20 %    4 of 30      2.91 %      4.44 %     348.0 ns
===== ============ ========= ========= ========= ============ =========== ========== ============

At 20 ns three runs stopped with "timestep too small" (DSET 0: sample
70012 at 10.49 us; DSET 3: samples 70019 and 70030 at 20.60 us and
20.96 us, while the pixels recover after light-off); each completes at
5 ns. At 5 ns four others stopped (DSET 3: samples 70001, 70012, 70020
and 70024, at 20.08 us to 20.88 us), each of which completes at 20 ns.
Where both steps complete (29 samples at DSET 0, 24 at DSET 3) the fall
sigma differs by at most 0.0044 points and the sigma at FBR by at most
0.028 points, within the 0.06 points of the accuracy rule. No run needed
the transient fallback for its operating point. Every sample meets the
6% limit; seven of the 60 miss the 4% stretch limit. The test pin copy
error over its 30 samples is at most 1.75% (sample 70006), against 2%.
The means lie within 0.06 points of the earlier draw below.

The 20 ns half of the mismatch bench was run again on 2026-12-22 at
commit c0fc1e6 (``signoff sim signoff/sokbias.toml mismatch --samples 30
--seed 7 --corner tt``, on three cores) to draw the datasheet's spread
figure (``make plots``): the same samples stopped (70012 at DSET 0,
70019 and 70030 at DSET 3) at the same times, and the 29 samples of DSET 0
gave the same mean, worst and least sigma (3.00%, 4.60%, 1.89%). Over
the samples that completed at 20 ns the pooled sigma of the pixels about
their row means is 2.99% at DSET 0 (464 pixels) and 3.31% at DSET 3
(448), and the furthest pixel lies 9.8% from its row mean.

The earlier record follows. The 20 ns half of ``make mc SEED=7 SAMPLES=30`` was run on the pixel with
its restoring stages and the dark-state nodeset (design notes 3.9 and
4.6), blocks extracted, as ``signoff sim signoff/sokbias.toml mismatch
--samples 30 --seed 7 --corner tt`` on all eight cores, at commit 97e92a1,
before the DIR filter and the copy of a neighbour's FPN input on FP0
(design note 3.10). Those add devices to the row, and the kit's mismatch
draw follows the device list, so the same seed now gives other samples;
the draw below was not repeated on the present pixel, and the 5 ns half of
the target was not run on either. Neither change touches F or its
restoring stage, so the spread of the fall delay is not expected to move,
but that is not a measured figure. The five samples of the sign-off on
the present pixel give 3.05% to 3.96% at DSET 0 and 3.41% to 4.25% at
DSET 3 (nine runs at 20 ns, the tenth 3.64% at 5 ns). The table gives the fall sigma at F and at
FBR, the restored edge that the logic uses, and the widest DIR excursion
of the two global light steps.

===== ============ ========= ========= ========= ============ =========== ========== ============
DSET  Samples with Mean      Worst     Least     Over the 4%  Mean at     Worst at   Widest DIR
      a figure     sigma     sigma     sigma     stretch      FBR         FBR        excursion
===== ============ ========= ========= ========= ============ =========== ========== ============
0     29 of 30     3.05 %    4.43 %    2.07 %    1 of 29      2.65 %      3.76 %     117 ns
3     27 of 30     3.40 %    5.10 %    2.25 %    4 of 27      2.97 %      4.03 %     337 ns
===== ============ ========= ========= ========= ============ =========== ========== ============

Four runs stopped in the transient with "timestep too small" (DSET 0:
sample 70022 at 12.52 us; DSET 3: samples 70001, 70006 and 70030 at 25.32 us
to 25.41 us, while the pixels recover after light-off), and none needed
the transient fallback for its operating point. On the earlier pixel
below, ten runs gave no figure, six of them in the operating point. The
means match those of the earlier pixel within 0.11 points, so the
restoring stages did not widen the spread; the five samples of that
pixel's sign-off (worst 5.45%) were a less lucky draw. The mean sigma at FBR lies
0.4 points below the mean at F.

The runs below were made on the pixel before its restoring stages, with
no nodeset.

========= ============ ================ ========= ========= ========= ==================
DSET      Reference    Samples with a   Mean      Worst     Least     Over the 4%
          and master   figure           sigma     sigma     sigma     stretch limit
========= ============ ================ ========= ========= ========= ==================
0         extracted    27 of 30         3.16 %    4.16 %    2.55 %    1 of 27
3         extracted    23 of 30         3.49 %    4.60 %    2.69 %    2 of 23
0         schematic    29 of 30         3.18 %    3.93 %    2.08 %    0 of 29
3         schematic    24 of 30         3.60 %    4.52 %    2.49 %    8 of 24
========= ============ ================ ========= ========= ========= ==================

Every sample with a figure meets the 6% limit of the specification, in
both views. With the blocks extracted three of the 50 miss the 4% stretch
limit (one at DSET 0, two at DSET 3), and with them on their schematics
eight of the 53, all at DSET 3. The mean sigma differs between the two
views by 0.02 percent points at DSET 0 and by 0.11 at DSET 3, over samples
that are not the same set in both (the runs that stop differ), so the
spread of the delays comes mostly from the pixels, which are schematics in
both runs, and drawing the bias lines added little to it. The test pin
copy error over its 30 samples is at most 1.24% extracted and 1.47% on the
schematics, against 2%.

Ten of the 60 mismatch runs with the blocks extracted gave no figure:

- six stopped in the operating point, which failed in gmin and source
  stepping and then in the transient operating point (DSET 0: samples
  70013 and 70030; DSET 3: samples 70004, 70006, 70012 and 70018);
- three stopped in the transient with "timestep too small" at 26.1 us to
  26.6 us, about when R rises back after light-off (25 us to 26 us in the
  light-step plot of the datasheet of that time, whose light went off at
  20 us) (DSET 3: samples 70008, 70010 and 70026);
- one (DSET 0, sample 70016) was stopped by the bench's 20-minute limit
  while the machine was loaded, with its operating point done.

The stops are of the kind of design note 4.3. The mean and worst above are
of the samples that went through only; a sample that stopped has no figure
and may lie above them.

Seven of the 60 runs with the blocks on their schematics gave no figure:
four stopped in the operating point in the same way (DSET 3: samples
70008, 70012, 70025 and 70027), and three stopped in the transient with
"timestep too small" (DSET 0: sample 70026 at 12.58 us; DSET 3: samples
70003 and 70023 at 5.21 us, 0.21 us after every light comes on). The
nominal run at DSET 0 of that draw stopped as well, at 12.55 us; the
nominal run at DSET 3 gave a mean fall delay of 4.0634 us.

4. Merged fingers of the drawn blocks
=====================================

Every configuration simulates the reference and the master through
Magic's extraction with the parallel fingers of each device merged into
one instance with m and the dummies left out (scripts/merge.py, design
note 4.8). The kit draws threshold and mobility mismatch with a sigma over
sqrt(m w l), so a merged instance carries the statistics of its fingers'
sum; only the width and length terms (4 nm and 2 nm) are drawn once per
instance instead of once per finger. In the master every leg that feeds
one pixel (the PS, PL and NL leg of each pixel) is a single finger and is
not merged. The merged groups are shared by every pixel (the input
diode, the units that DSET switches in, the PMOS mirror head and the
cascodes above them), so their mismatch moves every pixel alike. A merged
group has the m w l of the schematic's device with its gate fingers
(for example 33 fingers of 2/40 um against w = 66 um, ng = 33).

``make mc SEED=7 SAMPLES=30`` runs the master's own bench (the leg spread
of sokbias_master.toml, row leg_mismatch, each leg held at its pixbias
diode voltage) on both netlists: merged (``build/signoff/mc_legs_merged``)
and Magic's finger by finger with ``-D merged=``
(``build/signoff/mc_legs_magic``). That part of the target was run on
2026-12-22 with the commands of the target, 30 samples at tt, DSET 0 and
3 each:

===== ================= =========== =========== ===========
DSET  Netlist           Mean sigma  RMS sigma   Worst sigma
===== ================= =========== =========== ===========
0     merged            0.856 %     0.869 %     1.211 %
0     Magic's           0.883 %     0.905 %     1.333 %
3     merged            1.125 %     1.140 %     1.555 %
3     Magic's           1.150 %     1.179 %     1.726 %
===== ================= =========== =========== ===========

The two netlists draw different samples from the same seed, because the
device list differs. The means differ by 3% and 2% of their value, less
than the sampling error of a mean over 30 samples of a sigma taken from 16
legs (about 3%), so the merge keeps the leg statistics. The row half of
the target on the merged netlist is in section 3; the same draw on
Magic's netlist was not made for the row.
