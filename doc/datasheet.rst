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

CHARACTERISTICS

5. Delays
=========

DELAYS

6. Curves
=========

CURVES

7. Open items
=============

OPEN
