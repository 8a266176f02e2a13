=======================
sokbias at bright light
=======================

1. Run
======

``make bright`` runs the direction bench with the lit level raised from
100 nA to 1 uA, at tt, ss_cold and ff_hot and at DSET 0 and 3, with the
reference and master extracted and the rest of the row on the schematic,
with the options of the row configuration (Gear integration, reltol 1e-4,
rshunt 1e12, gmin 1e-10). At bright light the photodiode node rises
faster, so F and F' fall closer together and the lead of S falling over T
rising in the null sweep shrinks. The run recorded here was made once.

2. Results
==========

``make bright JOBS=5`` was run on the present pixel (restoring stages, DIR
filter and the copy of a neighbour's FPN input on FP0; design notes 3.9
and 3.10) with the drawn blocks' merged netlists, at commit c0fc1e6 on
2026-12-22, beside three other runs, at the 20 ns step of the sign-off.
All six runs completed and none needed the transient fallback, so the
5 ns step was not needed. The target ends with an error because the
project row null_lead (at least 150 ns, set at 100 nA) is missed at this
light level, as before. Every figure equals that of the same target on
the netlist before the merge to the digits below, but for the T window
at ss_cold, DSET 3 (7058 ns before).

=========== ===== ========= ===== ============ ========= ========= ==========
Corner      DSET  Preferred Null  Null lead    T window  Narrowest Recovery
=========== ===== ========= ===== ============ ========= ========= ==========
tt          0     16        0     50.9 ns      1415 ns   948 ns    1.50 us
tt          3     16        0     44.4 ns      4690 ns   954 ns    5.33 us
ss_cold     0     16        0     48.6 ns      2006 ns   950 ns    1.54 us
ss_cold     3     16        0     44.7 ns      7059 ns   953 ns    5.67 us
ff_hot      0     16        0     54.1 ns      926 ns    924 ns    1.41 us
ff_hot      3     16        0     44.4 ns      2636 ns   954 ns    4.67 us
=========== ===== ========= ===== ============ ========= ========= ==========

Every pixel gives its preferred pulse and none pulses in the null
direction at every corner and setting. The null lead stays positive at
44 ns to 54 ns, against 212 ns to 438 ns at the lit level of 100 nA, so
the margin against a false null pulse is about a quarter of the one at
the specified level. The narrowest preferred pulse (area over VDD) is
924 ns to 954 ns, and every run ends at least 1.84 us after its last
restored R edge.

On the pixel before its restoring stages the same target stopped the
ff_hot run at DSET 0 at 24.5 us and gave null leads of 46 ns to 52 ns in
the five other runs; design note 4.3 gives the cause found for such stops.
The 150 ns of the
null_lead row binds at the lit level of the specification, not here.
