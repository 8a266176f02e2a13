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

The run was made on the pixel before its restoring stages (design note
3.9). ``make bright`` has not been repeated on the present pixel.

The table gives the figures that each run printed. One of the six runs
stopped with "timestep too small" and gave no figure, so ``make bright``
ends with an error.

=========== ===== ========= ===== ============ ========= ==========
Corner      DSET  Preferred Null  Null lead    T window  Recovery
=========== ===== ========= ===== ============ ========= ==========
tt          0     16        0     51.9 ns      1294 ns   1.86 us
tt          3     16        0     46.4 ns      4448 ns   6.66 us
ss_cold     0     16        0     51.7 ns      1853 ns   2.29 us
ss_cold     3     16        0     47.7 ns      6741 ns   9.35 us
ff_hot      0     no value  -     -            -         -
ff_hot      3     16        0     46.2 ns      2519 ns   5.50 us
=========== ===== ========= ===== ============ ========= ==========

The ff_hot run at DSET 0 stopped at 24.5 us, 1.5 us after every pixel
went dark; design note 4.3 gives the cause found for such stops. Where the
runs went through, every pixel gave its preferred pulse, none pulsed in the
null direction, and the null lead stayed positive at 46 ns to 52 ns
against 215 ns to 419 ns at the lit level of 100 nA. The 150 ns of the
null_lead row binds at the lit level of the specification, not here.
