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
supply is per pixel.

=========== ===== ========= ========= ======== ============ ========== ========== =========== ===========
Crossing    DSET  Fall      Rise      F' lead  Logic lead   Preferred  Null       Supply dark Supply sweep
=========== ===== ========= ========= ======== ============ ========== ========== =========== ===========
ss_cold     0     0.923 us  1.811 us  307 ns   387 ns       631 ns     0          24.2 nA     79.8 nA
ss_cold     3     3.681 us  6.718 us  181 ns   251 ns       767 ns     0          7.5 nA      46.6 nA
ff_hot_low  0     0.989 us  1.628 us  313 ns   346 ns       672 ns     0          38.3 nA     252.2 nA
ff_hot_low  3     4.005 us  6.773 us  176 ns   209 ns       808 ns     0          21.7 nA     394.9 nA
ss_bcs      0     0.876 us  1.558 us  284 ns   362 ns       656 ns     0          24.2 nA     78.8 nA
ss_bcs      3     3.474 us  5.672 us  162 ns   231 ns       787 ns     0          7.5 nA      44.0 nA
ff_wcs      0     1.182 us  2.217 us  376 ns   356 ns       661 ns     0          45.2 nA     609.9 nA
ff_wcs      3     4.848 us  9.091 us  219 ns   215 ns       800 ns     0          28.3 nA     1189.5 nA
=========== ===== ========= ========= ======== ============ ========== ========== =========== ===========

The preferred and null columns are the width of the DIR pulse of the
middle pixel in each sweep. The pixel gives its preferred pulse and no null
pulse at every crossing, and its smallest logic lead is 209 ns (ff_hot_low,
DSET 3), above the 150 ns of the null_lead row. The largest sweep current,
1.19 uA per pixel at ff_wcs and DSET 3, comes mostly from the kit gates
while their inputs cross slowly: with restoring inverters before the gates
(design note 4.3) the same case drew 282 nA. The supply row binds at tt,
where the whole row draws 7.59 uA.

5. Result
=========

No block stopped working or missed a row at the crossings, so no row of
the project's own was added for them.
