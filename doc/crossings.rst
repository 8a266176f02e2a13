========================
sokbias at the crossings
========================

1. Run
======

The three sign-off corners pair slow transistors with the low supply and
cold, and fast transistors with the high supply and hot, with the passives
of the same side. ``make crossings`` runs each block's shortest bench
(benches/blocks/) once at the crossings that the ranges allow, outside CI:

=========== ======= ====== ===== ==========================
Crossing    Process Supply Temp  Passives (res, cap, hbt)
=========== ======= ====== ===== ==========================
ss_cold     ss      1.08 V 0 C   worst case
ff_hot_low  ff      1.08 V 70 C  best case
ss_bcs      ss      1.08 V 0 C   best case
ff_wcs      ff      1.32 V 70 C  worst case
=========== ======= ====== ===== ==========================

The corners are in benches/crossings/crossings.toml. Every block is on
the schematic. The command was::

    make crossings

which runs ``signoff sim benches/crossings/crossings.toml`` on the benches
ref (the reference into a transistor copy of master unit 0), master (the
master with its pixbias diodes, at DSET 0 and 3) and pixel (three pixels in
a chain with ideal leg currents, at DSET 0 and 3).

2. Reference
============

The reference is untrimmed (code 1000). The line change runs over 1.08 V
to 1.32 V whatever the crossing's supply; the settling figure is the 1 us
supply ramp into 1% of the final current.

=========== ============== =========== ============ ============
Crossing    Line change    IOUT        Supply       Settling
=========== ============== =========== ============ ============
ss_cold     1.32 %         0.803 uA    1.73 uA      2.93 us
ff_hot_low  0.90 %         1.298 uA    2.78 uA      1.19 us
ss_bcs      1.34 %         0.996 uA    2.13 uA      2.86 us
ff_wcs      0.87 %         1.056 uA    2.30 uA      1.06 us
=========== ============== =========== ============ ============

Every line change is inside the 3% of the specification and every start
inside its 20 us. The untrimmed current spreads from 0.80 to 1.30 uA, which
the 4-bit trim takes back: the trim row of the sign-off run covers ss_cold
and ff_hot.

3. Master
=========

The master bench draws the reference current through the master into the
17 pixbias diodes. Leg currents follow the untrimmed reference, so the
ratio to IIN is the figure of the block.

=========== ===== =========== ========= ========= ========= ============ ==========
Crossing    DSET  IIN         PS leg    PL leg    NL leg    PS ratio err Injector
=========== ===== =========== ========= ========= ========= ============ ==========
ss_cold     0     803 nA      26.70 nA  26.70 nA  16.01 nA  0.31 %       80.4 nA
ss_cold     3     804 nA      6.19 nA   6.19 nA   3.71 nA   0.14 %       80.4 nA
ff_hot_low  0     1298 nA     42.40 nA  42.40 nA  25.35 nA  2.00 %       129.3 nA
ff_hot_low  3     1298 nA     10.10 nA  10.10 nA  6.04 nA   1.15 %       129.1 nA
ss_bcs      0     996 nA      33.08 nA  33.09 nA  19.84 nA  0.30 %       99.5 nA
ss_bcs      3     996 nA      7.67 nA   7.67 nA   4.60 nA   0.13 %       99.6 nA
ff_wcs      0     1056 nA     34.56 nA  34.56 nA  20.67 nA  1.83 %       106.3 nA
ff_wcs      3     1056 nA     8.30 nA   8.30 nA   4.97 nA   2.13 %       106.3 nA
=========== ===== =========== ========= ========= ========= ============ ==========

The PS ratio error is the departure of the PS leg of pixel 0 from
IIN / (30 + 33.3 DSET). It is at most 2.13% (ff_wcs, DSET 3); the cause of
the larger error at the fast crossings was not looked into. The injector
keeps its ratio of 0.1 to IIN at every crossing and DSET.
The injector row (90 to 110 nA) binds at tt only, where the trim sets IIN.

4. Pixel
========

Three pixels in a chain, with their legs stood in by ideal currents of
1 uA / (30 + 33.3 DSET) (PL equal to PS, NL 0.6 PS), so the pixel is judged
alone. Delays are those of the middle pixel; the lead is F' falling ahead
of F and the logic lead S falling ahead of T rising in the null step; the
supply is per pixel. The edge column is the slowest 20% to 80% time of the
middle pixel's restored edges, and the trip column the largest distance
between the trip of a restored edge and that of its starved inverter,
referred to the slow node. The figures are from the pixel with its
restoring stages (design note 3.9), run with ``make crossings``.

=========== ===== ========= ========= ======== ========== ========= ==== =========== ============ ======= =======
Crossing    DSET  Fall      Rise      F' lead  Logic lead Preferred Null Supply dark Supply sweep Edge    Trip
=========== ===== ========= ========= ======== ========== ========= ==== =========== ============ ======= =======
ss_cold     0     0.928 us  1.810 us  307 ns   391 ns     609 ns    0    24.4 nA     79.6 nA      3.6 ns  63 mV
ss_cold     3     3.685 us  6.757 us  181 ns   243 ns     757 ns    0    7.7 nA      34.7 nA      7.7 ns  41 mV
ff_hot_low  0     0.992 us  1.615 us  312 ns   356 ns     645 ns    0    57.7 nA     160.1 nA     3.7 ns  24 mV
ff_hot_low  3     4.008 us  5.745 us  177 ns   204 ns     796 ns    0    41.4 nA     138.4 nA     9.7 ns  19 mV
ss_bcs      0     stops at 13.18 us with "timestep too small"
ss_bcs      3     3.477 us  5.714 us  163 ns   223 ns     777 ns    0    7.7 nA      34.2 nA      8.6 ns  40 mV
ff_wcs      0     1.184 us  2.192 us  375 ns   367 ns     633 ns    0    74.3 nA     219.8 nA     4.2 ns  15 mV
ff_wcs      3     4.851 us  7.919 us  219 ns   211 ns     789 ns    0    58.3 nA     240.1 nA     9.3 ns  14 mV
=========== ===== ========= ========= ======== ========== ========= ==== =========== ============ ======= =======

The preferred and null columns are the width of the DIR pulse of the
middle pixel in each sweep. The pixel gives its preferred pulse and no null
pulse at every crossing that completes, and its smallest logic lead is
204 ns (ff_hot_low, DSET 3), above the 150 ns of the null_lead row. The
largest sweep current is 240 nA per pixel (ff_wcs, DSET 3), against
1,190 nA before the restoring stages, and the largest foot current 85 nA
(ff_wcs, DSET 0). The ss_bcs run at DSET 0 stops 1.18 us after every
light goes off, the stop of design note 4.4. The block bench runs without
the row's shunt and gmin options, which the configuration of the crossings
does not set. The supply row binds at tt.

5. Result
=========

No block missed a row at the crossings, so no row of the project's own was
added for them. The pixel bench at ss_bcs, DSET 0 has no figure, because
its run stops (section 4).
