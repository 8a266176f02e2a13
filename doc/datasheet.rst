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
Control pin drive                  1 kOhm, 1 ns edges, 0.5 pF pad
Tester pin hold                    0.2 V to 0.8 V through 100 Ohm
================================== ============================

4. Characteristics
==================

The following table gives the figures of the specification rows, worst
over the corners, delay settings and mismatch samples that each row names.
Every figure is from the schematic with estimated wire loads, from one full
``signoff run signoff/sokbias.toml``. Corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, 0 C) and ff_hot (1.32 V, 70 C).

====================================== =============== ============== ==========================
Parameter                              Limit           Worst          Condition
====================================== =============== ============== ==========================
Fall-delay mismatch, sigma/mean        6 % (4 % aim)   3.69 %         tt, DSET 3, 5 samples
Reference error after trim             5 %             2.40 %         ss_cold, 27 C, 1.08 V
Reference change, 1.08 V to 1.32 V     3 %             1.43 %         ss_cold
Start-up after a 1 us ramp             20 us           2.36 us        tt
Start-up after a 10 ms ramp            20 us           0 us           every corner
Test pin copy error, 0.2 V to 0.8 V    2 %             1.45 %         ss_cold, 5 samples
Preferred-direction pulses             16              14             ss_cold, DSET 3 (open)
Null-direction pulses                  0               0              every corner, DSET 0 and 3
Pulses under 100 kHz flicker           0               0              tt, DSET 0 and 3
Supply current, injector off           12 uA           7.29 uA        tt, DSET 0, sweep
Injector current                       90 to 110 nA    99.5 to 100.3  tt, DSET 0 and 3
====================================== =============== ============== ==========================

The supply bench gives 5.08 uA settled dark, 7.00 uA settled lit and
7.29 uA averaged over a sweep, with the 1 uA of the test pin subtracted.
The smallest lead of S falling over T rising in the null sweep is 193 ns
(tt, DSET 3) and 336 ns at DSET 0 (ss_cold).

5. Delays
=========

The mismatch bench steps the light of every pixel at once. The table
below gives the mean delays over the 16 matched pixels, from the delay
extractor on the records of that bench (tt, 5 samples, schematic).

========== ================== ================== ==================
DSET       Fall delay         Rise delay         Fall sigma/mean
========== ================== ================== ==================
0          1.81 to 1.89 us    1.49 to 1.55 us    1.99 to 3.17 %
3          6.15 to 6.45 us    2.03 to 2.10 us    2.32 to 3.69 %
========== ================== ================== ==================

The delays depart from the nominal 1 us and 4 us of the settings. The fall
delay carries the turn-off of the photodiode node, whose current must fall
below the F trip current before F starts to rise. The rise delay at DSET 3
is about half its nominal value. In the DSET 3 record R falls about twice
as fast as the 7.5 nA of its load alone would move 50 fF, and the cause has
not been found yet. No row of the specification
binds the absolute delay.

6. Curves
=========

The two figures below show the light, F and R of pixels 0 to 15 for one
light step on every pixel at once, from mismatch sample 1 of the full run
at tt (schematic).

.. figure:: plots/light_step_dset0.png

   Light step at DSET 0.

.. figure:: plots/light_step_dset3.png

   Light step at DSET 3.

The plots are written by ``scripts/plots.py`` from the run.raw of that
bench.

7. Open items
=============

Every row and part not met or not built stands in ``signoff/pending``
with its reason. The direction output at ss_cold and DSET 3 is open, with
its attempts in the open rows note. The self-test sequencer, its tester
bench and flow, the Verilog-A model, the drawn reference and master, and
the planted faults that go with them are not built yet, so every figure
above is from the schematic.
