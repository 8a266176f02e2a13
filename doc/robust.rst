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
(restoring stages, DIR filter, copy of a neighbour's FPN input on FP0)
with the drawn blocks' merged netlists, at commit c0fc1e6, on
2026-12-22, with the five groups on five cores and three other runs on
the machine. All 20 runs were made at 20 ns. The target then took a run
folder with no post.log for a stopped run, and the dim run at DSET 0 and
30 nA has none although its transient completed: the row does not
respond there, so a measure finds no edge and the sign-off skips the post
step. The dim group's 5 ns pass that this started was stopped by hand
before its first run ended, and the rule was corrected: a run has stopped
when its log says that ngspice aborted the transient or lacks the line
that ngspice writes at the end of the control section. The figures of
that run are in its log, and the oplog step run on it by hand gives
op_fallback 0. The mismatch group's 5 ns pass ran whole, because one of
its 20 ns runs stopped.

3. Results
==========

Direction bench at tt. The preferred and null columns count pixels, the
null lead is S falling ahead of T rising in the null sweep, the narrowest
pulse is the area over VDD of the narrowest preferred DIR pulse, and the
recovery runs from all-dark until the last R is back. "none" marks a
figure whose measure found no edge.

======== ======== ===== ====== ========= ==== ========= ========= ========= ========
Group    Stimulus DSET  Step   Preferred Null Null lead T window  Narrowest Recovery
======== ======== ===== ====== ========= ==== ========= ========= ========= ========
dim      30 nA    0     20 ns  0         0    none      none      0         1.10 us
dim      30 nA    3     20 ns  16        0    638.5 ns  4042 ns   360.0 ns  4.95 us
dim      50 nA    0     20 ns  0         0    1128.5 ns 322 ns    0         1.21 us
dim      50 nA    3     20 ns  16        0    392.7 ns  4305 ns   605.8 ns  5.06 us
bright   300 nA   0     20 ns  16        0    126.5 ns  1335 ns   871.9 ns  1.43 us
bright   300 nA   3     20 ns  16        0    99.7 ns   4622 ns   898.9 ns  5.27 us
bright   1 uA     0     20 ns  16        0    50.9 ns   1415 ns   947.6 ns  1.50 us
bright   1 uA     3     20 ns  16        0    44.4 ns   4690 ns   954.1 ns  5.33 us
edge     3 ns     0     20 ns  16        0    372.2 ns  1078 ns   626.1 ns  1.32 us
edge     3 ns     3     20 ns  16        0    221.9 ns  4488 ns   776.7 ns  5.16 us
edge     30 ns    0     20 ns  16        0    372.3 ns  1078 ns   626.1 ns  1.34 us
edge     30 ns    3     20 ns  16        0    221.9 ns  4488 ns   776.7 ns  5.18 us
step     0.5 us   0     20 ns  16        0    372.0 ns  1078 ns   126.5 ns  1.33 us
step     0.5 us   3     20 ns  16        0    222.0 ns  4488 ns   276.6 ns  5.17 us
step     2 us     0     20 ns  16        0    372.3 ns  1081 ns   1080.1 ns 1.33 us
step     2 us     3     20 ns  16        0    221.9 ns  4486 ns   1776.6 ns 5.17 us
======== ======== ===== ====== ========= ==== ========= ========= ========= ========

No direction run stopped, and none needed the transient fallback for its
operating point. Every run ends at least 2.19 us after its last restored
R edge. On the netlist before the merge (same stimuli, earlier record)
the dim run at DSET 0 and 30 nA stopped at 20 ns (13.83 us) and the dim
run at DSET 3 and 30 nA at 5 ns (31.30 us); each figure of this table
lies within 0.4 ns of that record on the null lead and the narrowest
pulse, 1 ns on the T window and 0.01 us on the recovery.

Mismatch bench at tt, no mismatch. The run at DSET 3 and 300 nA stopped
at 20 ns (20.68 us, "timestep too small") and completed at 5 ns; the
others give the 20 ns figure, and their 5 ns runs agree within 3.5 ns
on the fall delay and 4.0 ns at FBR. No run stopped at both steps, and none
needed the transient fallback.

====== ===== ====== ========= ========= =========== ==========
Light  DSET  Step   Fall      Rise      Fall at FBR DIR pulses
====== ===== ====== ========= ========= =========== ==========
50 nA  0     20 ns  0.907 us  2.109 us  1.188 us    0
300 nA 0     20 ns  1.136 us  1.752 us  1.415 us    0
50 nA  3     20 ns  3.957 us  7.033 us  5.429 us    0
300 nA 3     5 ns   4.175 us  6.802 us  5.646 us    0
====== ===== ====== ========= ========= =========== ==========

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
  narrowest is 126.5 ns at DSET 0 and 276.6 ns at DSET 3, under the
  300 ns of the project row pulse_width, which is set at one pixel per
  microsecond.
- With no mismatch no DIR pulse came on the global steps at 50 nA or
  300 nA, and the fall delay moves with the light (0.91 us to 1.14 us at
  DSET 0).
