=======================================
sokbias on stimuli that no row uses
=======================================

The sign-off rows drive the row with one light level (100 nA), 10 ns
light edges and a sweep of one pixel per microsecond. ``make robust`` runs
the direction and mismatch benches at tt, reference and master extracted,
on 20 other stimuli of the project's own:

- the direction bench at 30 nA and 50 nA of light (4 runs, group dim),
  and at 300 nA and 1 uA (4 runs, group bright);
- the direction bench with 3 ns and 30 ns light edges (4 runs);
- the direction bench with the edge moving one pixel per 0.5 us and per
  2 us (4 runs);
- the mismatch bench, no mismatch, at 50 nA and 300 nA of light (4 runs);

each at DSET 0 and 3. The five groups run side by side. Every group runs
at the sign-off's 20 ns maximum step; a group in which any run stopped
runs again through the stand-in configuration at 5 ns (the reference step
of doc/standin.rst), so that every run has a figure at one of the two. A
run that stops at both steps is a failed check and stays in the table.

    make robust

2. The run
==========

The record below is of ``make robust JOBS=1`` on the present pixel
(restoring stages, DIR filter, copy of a neighbour's FPN input on FP0),
beside other runs. Its recipe shell was stopped by mistake part-way, by a
process search that matched the recipe's own command line; the signoff
runs it had started went on to the end, and the rest was finished by hand
with the target's own commands. The dim group's 5 ns pass (one of its
20 ns runs had stopped) ran on four cores. Its 20 ns pass was stopped by
hand after two runs, to free a core; its third run (DSET 3, 30 nA) was
then made again on its own at 20 ns, because its 5 ns run stopped, and
its fourth (DSET 3, 50 nA) has its 5 ns figure only. The bright, edge,
step and mismatch groups had no stop at 20 ns, so they have no 5 ns pass.

3. Results
==========

Direction bench at tt. The preferred and null columns count pixels, the
null lead is S falling ahead of T rising in the null sweep, the narrowest
pulse is the area over VDD of the narrowest preferred DIR pulse, and the
recovery runs from all-dark until the last R is back.

======== ======== ===== ====== ========= ==== ========= ========= ========= ========
Group    Stimulus DSET  Step   Preferred Null Null lead T window  Narrowest Recovery
======== ======== ===== ====== ========= ==== ========= ========= ========= ========
dim      30 nA    0     5 ns   0         0    none      none      0         1.10 us
dim      30 nA    3     20 ns  16        0    638.5 ns  4042 ns   360.0 ns  4.95 us
dim      50 nA    0     20 ns  0         0    1128.1 ns 322 ns    0         1.21 us
dim      50 nA    3     5 ns   16        0    393.1 ns  4305 ns   605.4 ns  5.07 us
bright   300 nA   0     20 ns  16        0    126.5 ns  1334 ns   871.9 ns  1.43 us
bright   300 nA   3     20 ns  16        0    99.7 ns   4622 ns   898.8 ns  5.27 us
bright   1 uA     0     20 ns  16        0    50.9 ns   1415 ns   947.6 ns  1.50 us
bright   1 uA     3     20 ns  16        0    44.4 ns   4690 ns   954.1 ns  5.33 us
edge     3 ns     0     20 ns  16        0    372.3 ns  1078 ns   626.1 ns  1.32 us
edge     3 ns     3     20 ns  16        0    221.9 ns  4488 ns   776.7 ns  5.16 us
edge     30 ns    0     20 ns  16        0    372.2 ns  1078 ns   626.1 ns  1.34 us
edge     30 ns    3     20 ns  16        0    221.9 ns  4488 ns   776.6 ns  5.18 us
step     0.5 us   0     20 ns  16        0    372.0 ns  1078 ns   126.6 ns  1.33 us
step     0.5 us   3     20 ns  16        0    222.0 ns  4487 ns   276.5 ns  5.17 us
step     2 us     0     20 ns  16        0    372.2 ns  1082 ns   1080.5 ns 1.33 us
step     2 us     3     20 ns  16        0    221.9 ns  4486 ns   1776.7 ns 5.17 us
======== ======== ===== ====== ========= ==== ========= ========= ========= ========

Runs that stopped: the dim run at DSET 0 and 30 nA at 20 ns (13.83 us;
its 5 ns run completes), the dim run at DSET 3 and 30 nA at 5 ns
(31.30 us; its 20 ns run completes). The run at DSET 0 and 50 nA
completed at both steps, within 1% of each limit (null lead 1128.1 ns
against 1128.7 ns at 5 ns, T window 322.0 ns against 321.3 ns). No run
stopped at both steps, so every stimulus has a figure.

Mismatch bench at tt, no mismatch, 20 ns (no run stopped):

====== ===== ========= ========= =========== ==========
Light  DSET  Fall      Rise      Fall at FBR DIR pulses
====== ===== ========= ========= =========== ==========
50 nA  0     0.912 us  2.109 us  1.185 us    0
300 nA 0     1.138 us  1.752 us  1.408 us    0
50 nA  3     3.958 us  7.032 us  5.395 us    0
300 nA 3     4.170 us  6.800 us  5.603 us    0
====== ===== ========= ========= =========== ==========

4. What the stimuli show
========================

- At DSET 0 the row does not respond at 30 nA or 50 nA of light with the
  edge moving one pixel per microsecond: at 30 nA the mirrored light
  (k_F = 1) stays below the 33 nA of I_ps and F does not fall; at 50 nA F
  falls on 17 nA net, so late that the neighbour's F' has already fallen
  and T and S no longer overlap. At DSET 3 (I_ps 7.7 nA) the row responds
  from 30 nA. Both settings respond up to 1 uA, the brightest level tried.
- The null lead shrinks as the light grows (126.5 ns and 99.7 ns at
  300 nA, 44 ns to 51 ns at 1 uA, against 222 ns to 372 ns at 100 nA), so
  the project row null_lead (at least 150 ns, set at 100 nA) holds only
  near the specified level; no null pulse appeared at any level.
- The light edge's rise time (3 ns to 30 ns) moves no figure by more than
  0.02 us.
- A faster sweep shortens the preferred pulse: at 0.5 us per pixel the
  narrowest is 126.6 ns at DSET 0 and 276.5 ns at DSET 3, under the
  300 ns of the project row pulse_width, which is set at one pixel per
  microsecond.
- With no mismatch no DIR pulse came on the global steps at 50 nA or
  300 nA, and the fall delay moves with the light (0.91 us to 1.14 us at
  DSET 0).
