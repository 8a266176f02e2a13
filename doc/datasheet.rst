=================
sokbias datasheet
=================

1. Description
==============

sokbias biases a row of 16 directional motion pixels on IHP SG13G2 and
gives the row a tester mode. A weak-inversion beta multiplier on rppd makes
a trimmed 1 uA reference. A low-voltage cascode master mirror divides it
into three current legs for every pixel, scaled by the 2-bit delay setting,
and a diode load beside each pixel turns its legs into the bias voltages
Vps, Vpl and Vn of that pixel alone. A 1:1 test mirror copies the reference
to a tester pin, and one injector per pixel stands in for light in test
mode. The row has 17 pixels, of which pixel 16 is the edge pixel that gives
pixel 15 its neighbour.

Each pixel makes its fall delay at node F with an nMOS common-source stage
mirrored from the photodiode, and its rise delay at node R with a pMOS
stage driven by the inverted F'. T = F xor R marks a change of light, S =
F' xor F' of the right neighbour marks a difference in space, and DIR = T
and S pulses when a light edge moves from pixel N to pixel N+1.

2. Pins
=======

The row netlist (row/sokbias_row.spice) has the ports below. The photodiodes
are not part of the row.

=============== ========= ======================================================
Pin             Direction Function
=============== ========= ======================================================
VDD, VSS        supply    1.08 V to 1.32 V
TRIM3..TRIM0    input     reference trim code, 1000 nominal
DSET1, DSET0    input     delay setting, 0 is the 1 us setting, 3 the 4 us setting
INJ_EN          input     enables the injector gate line (test mode)
INJ0..INJ16     input     injector of pixel N on (active high)
PD0..PD16       analog    photodiode node of pixel N
IPIN            output    copy of the reference current for the tester
DIR0..DIR15     output    direction pulse of pixel N
=============== ========= ======================================================

3. Operating conditions
=======================

The following conditions apply to every figure in this datasheet.

================================== ============================
Parameter                          Value
================================== ============================
Supply                             1.08 V to 1.32 V
Temperature                        0 C to 70 C
Devices                            sg13_lv, rppd, cap_cmim
Photodiode (bench model)           50 fF, 0.5 nA dark current
Lit level                          100 nA, 10 ns edges
Control pin drive                  1 kOhm, low at 1 mV, 0.5 pF pad
Tester pin hold                    0.2 V to 0.8 V through 100 Ohm
================================== ============================

4. Characteristics
==================

The following table gives the figures of the specification rows, worst
over the corners, delay settings and mismatch samples that each row names,
from one whole ``signoff run signoff/sokbias.toml`` with Gear integration.
The reference and the master are extracted from their layouts in every
bench; the pixel, pixbias, injector and test mirror are schematics.
Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V,
70 C).

====================================== =============== ============== ==========================
Parameter                              Limit           Worst          Condition
====================================== =============== ============== ==========================
Fall-delay mismatch, sigma/mean        6 % (4 % aim)   3.64 %         tt, DSET 3, 9 of 10 runs
Reference error after trim             5 %             1.72 %         ss_cold, 27 C, 1.08 V
Reference change, 1.08 V to 1.32 V     3 %             1.32 %         ss_cold
Start-up after a 1 us ramp             20 us           4.01 us        ss_cold
Start-up after a 10 ms ramp            20 us           0 us           every corner
Test pin copy error, 0.2 V to 0.8 V    2 %             0.77 %         ss_cold, 5 samples
Preferred-direction pulses             16              16             5 of 6 runs (open)
Null-direction pulses                  0               0              5 of 6 runs (open)
Pulses under 100 kHz flicker           0               0              tt, DSET 0 and 3
Supply current, injector off           12 uA           7.59 uA        tt, DSET 0, sweep
Injector current                       90 to 110 nA    99.5 to 100.1  tt, DSET 0 and 3
====================================== =============== ============== ==========================

The direction run at ss_cold, DSET 0 and mismatch sample 2 at DSET 3 stop
with "timestep too small" and give no figure; the design notes give the
cause found. The supply bench gives 5.17 uA settled dark, 7.59 uA settled
lit and 7.59 uA averaged over a sweep, with the 1 uA of the test pin
subtracted. The direction bench prints three timing margins (limits of the
project's own):

========================================= =========== ============ =====================
Margin                                    Limit       Worst        Condition
========================================= =========== ============ =====================
T window, F's inverter ahead of R's       200 ns      457 ns       ff_hot, DSET 0
Null lead, S falling ahead of T rising    150 ns      215 ns       ff_hot, DSET 3
Recovery after all-dark                   20 us       9.21 us      ss_cold, DSET 3
========================================= =========== ============ =====================

5. Delays and bias settling
===========================

The mismatch bench steps the light of every pixel at once. The fall delay
runs from light-off to F rising through VDD/2, the rise delay from
light-on to R falling through VDD/2. The table gives the mean over the 16
matched pixels at tt with no mismatch, from ``make delays`` (reference and
master extracted, Gear).

========== ================== ==================
DSET       Fall delay         Rise delay
========== ================== ==================
0          1.028 us           1.902 us
1          2.074 us           3.581 us
2          3.075 us           5.239 us
3          4.064 us           6.878 us
========== ================== ==================

R falls through its load, whose current follows the setting, once F' has
fallen and turned the R stage's pMOS off, so the rise delay is 1.7 to 1.9
times the fall delay. With mismatch, the ten samples of the sign-off run give fall
sigmas of 2.10% to 3.33% at DSET 0 and 2.21% to 3.64% at DSET 3 (nine
samples; sample 2 stops).

The bias settles through the nanoampere legs into the pixbias diodes. The
settling bench ramps the supply from 0 V in 1 us with every pixel dark,
moves DSET from 0 to 3 at 80 us and back at 160 us, and reports the last
moment at which any of the 51 diode voltages is outside 0.4 mV of its
final value (about 1% of its current), from ``make settle`` (reference and
master extracted, Gear):

=========== ========================= ================ ================
Corner      After power-up (1.08 V)   DSET 0 to 3      DSET 3 to 0
=========== ========================= ================ ================
tt          48.9 us                   42.3 us          41.6 us
ss_cold     57.0 us                   41.1 us          42.6 us
ff_hot      45.0 us                   43.2 us          41.4 us
=========== ========================= ================ ================

The row benches hold every pin at its level from t = 0, so their
operating point is the settled bias and the light comes 5 us later.

6. Curves
=========

The two figures below show the light, F and R of pixels 0 to 15 for one
light step on every pixel at once, from mismatch sample 1 of the sign-off
run at tt, with the reference and master extracted. The bias is settled
before the light comes at 5 us.

.. figure:: plots/light_step_dset0.png

   Light step at DSET 0.

.. figure:: plots/light_step_dset3.png

   Light step at DSET 3.

The plots are written by ``scripts/plots.py`` from the run.raw of that
bench.

7. Layout
=========

The reference (13,083 um2) and the master with its 51 legs (62,001 um2)
are drawn in Magic by layout/sokbias_ref.tcl and layout/sokbias_master.tcl.
The figures are written from the GDS by ``scripts/layout_png.py``.

.. figure:: plots/sokbias_ref_layout.png

   Reference, from the bottom: the resistor row with its trim segments
   about the centre, the trim switches and start-up, the common-centroid
   core units with their ring of dummies, and the mirrored pMOS rows at the
   top.

.. figure:: plots/sokbias_master_layout.png

   Master, cut into three strips that follow on from the top: decode and
   switches at the left, the interleaved nMOS array of input units,
   injector units and legs, and the pMOS array at the right end.

8. Open items
=============

Every row and part not met or not built stands in ``signoff/pending``
with its reason: the two row runs that stop, the self-test sequencer with
its testbench, flow and tester run, the Verilog-A model, and the planted
faults that go with them.
