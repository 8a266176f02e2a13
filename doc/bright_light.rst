=======================
sokbias at bright light
=======================

1. Run
======

``make bright`` runs the direction bench with the lit level raised from
100 nA to 1 uA, at tt, ss_cold and ff_hot and at DSET 0 and 3, on the
schematic. At bright light the photodiode node rises faster, so F and F'
fall closer together and the lead of S falling over T rising in the null
sweep shrinks. The run recorded here was made once on the schematic with
the row options of the full sign-off run (trapezoidal integration, reltol
1e-4, rshunt 1e12, gmin 1e-10).

2. Results
==========

The table below gives the figures that each run printed. Three of the six
runs stopped with "timestep too small" and gave no figure.

=========== ===== ================= ============ ==================
Corner      DSET  Preferred pulses  Null pulses  Smallest lead (ns)
=========== ===== ================= ============ ==================
tt          0     no value          no value     no value
tt          3     no value          no value     no value
ss_cold     0     16                0            37.0
ss_cold     3     14                0            31.4
ff_hot      0     16                0            40.3
ff_hot      3     no value          no value     no value
=========== ===== ================= ============ ==================

The tt runs stopped at 28.5 us (DSET 0) and 48.4 us (DSET 3) and the ff_hot
run at DSET 3 at 5.1 us, each on a control pin node, as described in the
design notes on the time step of the row transient. Where the runs went
through, no pixel pulsed in the null direction, and the lead stayed
positive at 31 ns to 40 ns against 190 ns to 420 ns at the lit level of
100 nA. The two missing preferred pulses at ss_cold and DSET 3 are the same
pixels 0 and 1 that miss at 100 nA.
