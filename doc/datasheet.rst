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

F, F', R and the neighbour's F' change over microseconds, so each enters
the logic through a starved inverter, whose crowbar current is held by a
foot on Vn, and then through a restoring stage of two plain inverters.
Only the restored edges drive the kit gates and the R switch. The
following table lists the logic nodes of a pixel in the dark.

====== ============================ ================== ===============
Node   Function                     Dark level         Drives
====== ============================ ================== ===============
FB     starved inverter on F        low                restoring stage
FBR    restored edge of F, inverted low                T gate
FPB    starved inverter on F'       low                restoring stage
FPBR   restored edge of F'          low                S gate
SWG    second restoring inverter    low                R switch
RB     starved inverter on R        low                restoring stage
RBR    restored edge of R           low                T gate
FPNB   starved inverter on FPN      low                restoring stage
FPNBR  restored edge of FPN         low                S gate
T, S   FBR xor RBR, FPBR xor FPNBR  low                AND gate
DA     T and S                      low                glitch filter
DG     filter node, L = 4/8 um      high               output inverter
DIR    direction output             low                row output
====== ============================ ================== ===============

The kit XOR of S glitches for about 1 ns when both of its inputs flip at
once, which they do at every global light change. DIR therefore leaves the
pixel through a glitch filter: a long-channel inverter into a gate
capacitor, then a plain inverter. It passes no pulse under about 4 ns,
keeps a 300 ns pulse within 2 ns, and delays DIR by 5 ns to 8 ns (scratch
runs at tt, ss_cold and ff_hot, design note 3.10).

The pixel bench at the four crossings of the ranges (``make crossings``)
gives every restored edge from 20% to 80% of VDD within 9.7 ns, the trip
of every restored edge within 63 mV of its starved inverter's own trip,
a foot current of at most 85 nA and 35 nA to 240 nA per pixel averaged
over a sweep (schematic, master legs as current sources). Pixel 16 ties
its FPN to VDD, so that FP16 carries the same two inverter inputs as every
other F'. FP0 carries a copy of a right neighbour's FPN input (starved
inverter, first restoring stage and its load), so that it sees the same
load and the same kick from a swinging drain as every other F'.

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
from the CI run of commit 35dc486 on a clean clone (``signoff run
signoff/sokbias.toml``, present pixel, 2026-12-23), with Gear integration.
The ``signoff sim`` runs of every row bench on the commit that set the F'
load of design note 3.13 gave the same figures. The reference, the master
and the pixel bias diodes are extracted from their layouts, with their
parallel fingers merged, in every bench; the pixel, injector and test
mirror are schematics. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
0 C) and ff_hot (1.32 V, 70 C).

====================================== =============== ============== ==========================
Parameter                              Limit           Worst          Condition
====================================== =============== ============== ==========================
Fall-delay mismatch, sigma/mean        6 % (4 % aim)   3.20 %         tt, DSET 3, 10 of 10 runs
Reference error after trim             5 %             1.72 %         ss_cold, 27 C, 1.08 V
Reference change, 1.08 V to 1.32 V     3 %             1.32 %         ss_cold
Start-up after a 1 us ramp             20 us           4.01 us        ss_cold, start-up bench (below)
Start-up after a 10 ms ramp            20 us           0 us           every corner, start-up bench
Test pin copy error, 0.2 V to 0.8 V    2 %             0.55 %         ss_cold, 5 samples
Preferred-direction pulses             16              16             every corner, DSET 0 and 3
Null-direction pulses                  0               0              every corner, DSET 0 and 3
Preferred pulses on a dark edge        16              16             every corner, DSET 0 and 3
Null pulses on a dark edge             0               0              every corner, DSET 0 and 3
Pulses under 100 kHz flicker           0               0              tt, DSET 0 and 3
Supply current, injector off           12 uA           8.58 uA        tt, DSET 0, lit
Injector current                       90 to 110 nA    99.5 to 100.1  tt, DSET 0 and 3
Wrong tester bits                      0               0              5 of 6 runs, ss_cold, DSET 0 stops
Model against transistors, fall delay  10 %            6.60 %         ff_hot
Sequencer testbench failures           0               0              RTL in Icarus
Unknown outputs after reset            0               0              RTL in Icarus
Routing violations of the sequencer    0               0              OpenROAD flow
Sequencer slack, slow and fast         0 ns            0.407, 0.168   hold, 5 % derate
====================================== =============== ============== ==========================

In that run (the master before its substrate tap strips) one run stops
with "timestep too small" and gives no figure: the tester run at
ss_cold, DSET 0 (41.91 us). On the present master (CI run of 945897e)
every tester run completes and the direction run at ff_hot, DSET 0
stops instead (section 11). The same deck with a 5 ns maximum
step completes and reads all 32 bits right (doc/open_rows.rst,
section 2). The fall-delay mismatch
meets the 4% aim in all ten samples (1.38% to 2.98% at DSET 0, 1.47% to
3.20% at DSET 3). The supply bench gives 5.23 uA settled dark, 6.86 uA
under the bright bar and 8.58 uA settled lit at DSET 0, and 3.73 uA,
5.56 uA and 5.76 uA at DSET 3, with the 1 uA of the test pin subtracted.
The tester and logic rows are described in sections 6 and 8, and the
model in section 7. The start-up figures come from the start-up bench,
which feeds the reference into the master input alone (the master's legs
on the rails, no test mirror and no pixel bias diodes) and starts its
transient from the state that its on-state node guess leaves; in the row
the test mirror also loads VBP and VBPC, and the reference starts later
than these figures say.

The direction bench passes a bright bar through the row each way, so
every pixel sees a light-on edge and then a dark edge in both directions.
It prints the timing margins below (limits of the project's own where
given) over its six runs, all complete at 20 ns. The pulses are taken as
their area over VDD. The end margin is the smallest time from R's
restored light-on edge to the pixel's own dark edge, or from the last
restored edge of a light-off to the end of the run; the recovery runs
from a pixel's light-off until its R is back above VDD/2. On the dark
edge R follows F' through the pixel's own SWG and R stages, so the lead
of T's rise over F''s recovery is a chain of the pixel's own gates.

========================================= =========== ============ =====================
Margin                                    Limit       Worst        Condition
========================================= =========== ============ =====================
T window, F's restored edge ahead of R's  200 ns      548.4 ns     ff_hot, DSET 0
Null lead, S falling ahead of T rising    150 ns      201.7 ns     ss_cold, DSET 3
Recovery after a pixel's light-off        20 us       3.07 us      tt, DSET 3
Preferred DIR pulse                       300 ns      546.3 ns     ff_hot, DSET 0
End margin                                1 us        1.10 us      ss_cold, DSET 3
Dark edge, T rising after F' recovers     none        66.4 ns      ff_hot, DSET 0
Preferred DIR pulse on a dark edge        none        297.2 ns     ff_hot, DSET 0
========================================= =========== ============ =====================

The mismatch bench also takes the fall delay at FBR, the restored edge of
F that the logic uses, and counts the DIR pulses of its two global light
steps. In the same runs (tt, five samples at each setting) the sigma at
the restored edge is 1.30% to 2.71% at DSET 0 and 1.35% to 2.84% at
DSET 3, and the mean lies 0.24 us (DSET 0) and 1.37 us (DSET 3) after F
at tt with no mismatch. With no mismatch no pixel's DIR crosses VDD/2 on
either global step at any corner, DSET 0 or 3 (row global_step_pulses,
design notes 3.10 and 3.11). With mismatch, in the ten samples of the CI
run of section 4, no pixel's DIR crosses VDD/2 on either global step
either (dir_pulse_pixels 0 in every sample; in sample 3 at DSET 0 DIR
stays within 3 uV of ground). On the pixel before the F' load change of
design note 3.13 (CI run of commit 7e0f481) the two S inputs flipped tens
of nanoseconds apart in the samples, and 14 to 16 of the 16 pixels
pulsed on the two global steps at DSET 0 (the widest for 125.2 ns) and
0 to 4 at DSET 3 (365.7 ns). This fits the light-off order of design
note 3.13: on the direction bench's dark edge T now opens at least
66.4 ns after F' has recovered, more than the mismatch moves those edges
apart (the samples save no F' or T, so this is not read off them).

On the pixel before the retune of design note 3.11, with the light edge
moving one pixel per microsecond at tt (``make robust``, doc/robust.rst,
and ``make bright``, neither run again on the retuned pixel), DSET 0 responds
(16 preferred and no null pulse) from 100 nA to 1 uA of light and not at
30 nA or 50 nA, where the mirrored light barely exceeds the 33 nA of
I_ps; DSET 3 (7.7 nA) responds from 30 nA to 1 uA. 1 uA is the brightest
level tried, and it responds at every corner at both settings. The null
lead shrinks with the light, to 44 ns to 54 ns at 1 uA.

The photodiode load M1 and the F stage M2 set most of the fall-delay
spread (doc/mismatch.rst, section 2), so they were drawn larger than the
F' stages, with the F and F' loads made 1.2 times their pixbias diodes to
keep the 1 us and 4 us settings (design note 3.11). The larger pair costs
gate area and loads the photodiode node. The following table compares the
pixel before and after, with the node's gate load from the model bench's
AC run at tt (photodiode load current 0.5 nA dark and 100 nA lit) and the
spreads from ``make mc SEED=7 SAMPLES=30`` (doc/mismatch.rst, section 3).

====================================== ==================== ====================
Quantity                               Before               After
====================================== ==================== ====================
M1 and M2                              0.25/10 um           0.4/16 um
F load M5 and F' load M6               2/20 um, 2/10 um     2.4/20 um, 2.4/10 um
Glitch filter capacitor MGC            1/1 um               1/2 um
MOS gate area of one pixel             200.6 um2            221.4 um2
Gate area on the photodiode node       10.0 um2             17.8 um2
Photodiode node, dark                  71.5 fF              86.6 fF
Photodiode node, lit                   141.4 fF             199.2 fF
Mean fall sigma, DSET 0 and 3          3.00 %, 3.34 %       2.29 %, 2.48 %
Worst fall sigma of 30, DSET 0 and 3   4.60 %, 5.16 %       3.32 %, 3.51 %
====================================== ==================== ====================

The photodiode node values include the photodiode's 50 fF. The larger
node slows F's fall on light-on, which narrowed the T window at ff_hot,
DSET 0 from 524 ns to 354.8 ns. The F' load has since gone to 5.4/10 um,
2.7 times its diode, so that F' and R recover before F on light-off
(design note 3.13); it adds 30 um2 of gate (251.4 um2 per pixel) and none
on the photodiode node. ``make mc`` was not run again on it.

5. Delays and bias settling
===========================

The mismatch bench steps the light of every pixel at once. The fall delay
runs from light-off to F rising through VDD/2, the rise delay from
light-on to R falling through VDD/2. The table gives the mean over the 16
matched pixels with no mismatch at each corner, from ``make delays`` on
the pixel before the retune of design note 3.11 with the reference and
master merged (Gear, 20 ns maximum step; its command on one core, run on
2026-12-22 at commit c0fc1e6; every run completed, none needed the
transient fallback). ``make delays`` was not run again on the retuned
pixel. On the present pixel the nominal mismatch runs of the CI run of
section 4 give a fall delay of 1.020 us and 3.952 us at tt, 1.124 us and
4.330 us at ss_cold, and 0.861 us and 3.261 us at ff_hot for DSET 0 and
3, and rise delays of 2.106 us and 6.985 us at tt; the larger F' load of
design note 3.13 makes R fall later on light-on than the 1.959 us and
6.945 us of the CI run of 7e0f481.

====== ========== ========== ============= ============= ============ ============
DSET   Fall, tt   Rise, tt   Fall, ss_cold Rise, ss_cold Fall, ff_hot Rise, ff_hot
====== ========== ========== ============= ============= ============ ============
0      1.029 us   1.893 us   1.147 us      2.173 us      0.861 us     1.554 us
1      2.075 us   3.583 us   2.307 us      4.242 us      1.727 us     2.818 us
2      3.076 us   5.253 us   3.431 us      6.269 us      2.524 us     4.044 us
3      4.065 us   6.903 us   4.555 us      8.277 us      3.290 us     5.223 us
====== ========== ========== ============= ============= ============ ============

The delay settings are named at tt, and the other corners follow the
untrimmed reference: ss_cold is 11% to 12% slower and ff_hot 16% to 19%
faster. The mean fall delay at the restored edge of F lies 0.28 us to
1.47 us later at tt (1.309, 2.728, 4.124 and 5.536 us for DSET 0 to 3).
The fall delay moves with the light level as well: at tt with 50 nA and
300 nA of light in place of 100 nA it is 0.907 us and 1.136 us at DSET 0,
and 3.957 us and 4.175 us at DSET 3 (``make robust`` on the merged
netlist, doc/robust.rst).

R falls through its load, whose current follows the setting, once F' has
fallen and turned the R stage's pMOS off, so the rise delay is 1.6 to 1.9
times the fall delay (1.7 to 1.8 at tt). With mismatch, the ten samples of
the mismatch runs of section 4 give fall sigmas of 1.38% to 2.98% at DSET 0
and 1.47% to 3.20% at DSET 3.

The bias settles through the nanoampere legs into the pixbias diodes. The
settling bench ramps the supply from 0 V in 1 us with every pixel dark,
moves DSET from 0 to 3 at 80 us and back at 160 us, and reports the last
moment at which any of the 51 diode voltages is outside 0.4 mV of its
final value (about 1% of its current), from ``make settle`` on the pixel
before the retune with the reference and master merged (its command, run
on 2026-12-22 at commit c0fc1e6, Gear; not run again on the retuned
pixel, whose wider F and F' loads add gate to the PS and PL lines):

=========== ========================= ================ ================
Corner      After power-up (1.08 V)   DSET 0 to 3      DSET 3 to 0
=========== ========================= ================ ================
tt          52.0 us                   47.5 us          43.6 us
ss_cold     60.6 us                   45.6 us          44.5 us
ff_hot      47.8 us                   49.3 us          43.6 us
=========== ========================= ================ ================

An earlier pixel gave 3 to 7 us less
(48.9 us after power-up at tt, 57.0 us at ss_cold).

The row benches hold every pin at its level from t = 0, so their
operating point is the settled bias and the light comes 5 us later.

6. Self-test
============

In test mode the self-test sequencer sokbias_seq lights the row through its
injectors and reads the direction outputs back. It runs on the tester clock
TCLK and has the following ports.

=========== ========= ====================================================
Pin         Direction Function
=========== ========= ====================================================
TCLK        input     tester clock, 1 MHz nominal
RST_N       input     asynchronous reset, active low
TEST_EN     input     test mode, sampled on TCLK
DIR0..DIR15 input     direction pulse of pixel N, clocks its capture flop
INJ_EN      output    enables the injector gate line
INJ0..INJ16 output    injector of pixel N on
TDO         output    test data, one bit per cycle, pixel 0 first
=========== ========= ====================================================

Outside test mode RST_N must be held low, or pulsed low once the supply is
up: the sequencer's registers power up unknown, and INJ_EN and INJ are
forced off only by RST_N or by a TCLK rising edge with TEST_EN low.

With TEST_EN high the sequencer raises INJ_EN, waits 32 cycles for the
injector line and the bias to settle, clears the capture flops and lights
the pixels one per cycle from pixel 0 to pixel 16 as a thermometer code.
It waits 8 cycles, shifts the 16 capture bits out on TDO, turns every
injector off, waits 32 cycles for F' to recover, clears the flops and
repeats the sweep from pixel 16 to pixel 0. A good row reads 16 ones and
then 16 zeros. Each pixel has a capture flop clocked by its DIR line with
D high and an asynchronous clear, so a 100 ns pulse is caught at any TCLK
phase. Dropping TEST_EN returns the sequencer to idle at the next rising
edge with every injector off, and RST_N clears every register at once.

The sequence is given below in TCLK rising edges, counted from the first
edge that sees RST_N and TEST_EN high. Each value holds until the next
edge, and TDO is read on the falling edge.

========= ======== ====== ======================== ===== ====================
Edge      State    INJ_EN INJ on                   Clear TDO
========= ======== ====== ======================== ===== ====================
before 1  idle     0      none                     0     0
1-32      settle   1      none                     0     0
33        clear    1      none                     1     0
34-50     sweep    1      INJ0 to INJ(n-34)        0     0
51-58     hold     1      all                      0     0
59-74     shift    1      all                      0     preferred bit n-59
75-106    settle   1      none                     0     0
107       clear    1      none                     1     0
108-124   sweep    1      INJ(124-n) to INJ16      0     0
125-132   hold     1      all                      0     0
133-148   shift    1      all                      0     null bit n-133
149 on    done     0      none                     0     0
========= ======== ====== ======================== ===== ====================

The sequencer is checked by an Icarus testbench around a behavioural row
(good rows at 1, 2.5 and 4 us delay with and without a skew across the TCLK
period, dead pixels, pixels that pulse in the null direction, resets and
TEST_EN dropped in mid-sequence) and by a reset test that fails on any
unknown output, both run by the sequencer bench (``make sequencer``).

The tester bench runs the same RTL in Icarus through ngspice's d_cosim on
the transistor row, with the reference and master extracted. TCLK (1 MHz),
RST_N and TEST_EN come from the tester through 1 kOhm with 2 ns edges and
are read at VDD/2; RST_N and TEST_EN also carry the 0.5 pF pad, which
TCLK does not, because its tail cost 18% of the run (design note 4.8).
INJ_EN, INJ0 to INJ16 and TDO leave the logic through sg13g2_buf_1
buffers on the row supply, and every DIR line keeps the load of its
capture flop. The photodiodes are dark and TRIM
is 1000. TDO is read half a period after each rising edge, and a level
between 20% and 80% of VDD counts as a wrong bit. The following table
gives the tester runs at tt (``make tester`` runs DSET 0).

================================== ================== ==================
Quantity                           DSET 0             DSET 3
================================== ================== ==================
Preferred-sweep bits               1111111111111111   1111111111111111
Null-sweep bits                    0000000000000000   0000000000000000
Wrong bits (limit 0)               0                  0
VBPI within 0.4 mV after INJ_EN    15.5 us            13.9 us
Leg lines within 0.4 mV            8.7 us             26.0 us
DIR pulse, preferred sweep         617 to 620 ns      772 to 774 ns
================================== ================== ==================

In the CI run of section 4 (present pixel, drawn blocks merged) the
tester bench read 16 ones and 16 zeros at every corner at DSET 0 and 3
except ss_cold, DSET 0, with VBPI settled within 12.0 us (ff_hot, DSET 3)
to 17.7 us (ss_cold, DSET 0) of INJ_EN and every DIR pulse of the
preferred sweep 822.8 ns to 1055.4 ns wide. The run at ss_cold, DSET 0
stops at 41.91 us with the stop of design note 4.4; with a 5 ns maximum
step (the stand-in) it completes with 16 ones and 16 zeros, and its
preferred pulses are 795.1 ns to 798.7 ns wide. The table above is of the
pixel before the retune of design note 3.11.

Raising INJ_EN disturbs the leg lines through the master, and at DSET 3 the
NL line is back within 0.4 mV only 26 us after INJ_EN, which the 32-cycle
wait covers with 7 us to spare at tt. On the pixel before its DIR filter
every pixel gave a short DIR glitch about 1.5 us after all injectors
switched off. With the filter, the stand-in's tester runs at ss_cold
(5 ns maximum step, make standin) show each DIR line pulse exactly once
over the whole sequence, in the preferred sweep, for 536 ns to 541 ns at
DSET 0 and 712 ns to 715 ns at DSET 3, and nowhere else.

7. Delay model
==============

The Verilog-A model (model/sokbias_pixel.va) describes one pixel by its
nodes. The photodiode node PD carries C_PD (50 fF), the dark current
(0.5 nA), the gate load of the four devices on it and the law of the
photodiode load. F, F' and R are each a capacitance charged by the pixel's
own load current and discharged by its stage, the stages mirroring the
photodiode load at k_F and 2 k_F. Integrated from light-off, the F node
gives tau_F = t_off + (C_F dV + Q_PD) / (I_ps - k_F I_dark). The model is
continuous in time and compiled by OpenVAF.

The model bench takes its parameters at each corner from block runs made
through the sign-off netlist: the leg currents of the extracted reference
and master into the pixbias loads at each DSET, a DC sweep of the
photodiode load, the stage and load currents, the node capacitances from
current ramps, the gate load on PD from an AC run and the inverter trips.
No parameter is taken from a delay. The bench then compares the model's
fall delay with a transistor slice of the row (reference and master
extracted, wire loads, a pixbias on every leg and pixel 0), whose fall
delays at tt lie within 0.3% of the row means. The bench takes the F and
F' load currents from the loads themselves at their diodes' drain
voltage, since the loads are larger than their pixbias diodes, the F load
1.2 times and the F' load 2.7 times (design notes 3.12 and 3.13). The
following table gives both, from the CI run of section 4 (present pixel,
drawn blocks merged, 20 ns maximum step at every corner).

========= ========= ========= ========= ========= ===========
Corner    DSET 0    DSET 1    DSET 2    DSET 3    Worst error
========= ========= ========= ========= ========= ===========
tt        0.972     1.979     2.921     3.839     4.9%
          1.023     2.057     3.018     3.953
ss_cold   1.082     2.172     3.201     4.211     4.0%
          1.127     2.243     3.293     4.325
ff_hot    0.855     1.819     2.739     3.650     6.6%
          0.877     1.797     2.629     3.424
========= ========= ========= ========= ========= ===========

The first line of each corner is the model and the second the transistor
slice, in us. The limit of the specification is 10%. The model is 2.5%
to 4.9% short of the transistors at tt and ss_cold and at ff_hot, DSET 0,
and 1.2% to 6.6% long at ff_hot, DSET 1 to 3 (on the retuned pixel before
the F' load change, commit c7b64d1: 2.7% to 5.6% short and 0.9% to 6.4%
long). Just after light-off the
falling PD pulls F down by a few millivolts through the stage's
gate-drain capacitance, which the model leaves out. Before the retune the
model was 1.8% to 6.6% short everywhere (commit c0fc1e6).

The false-direction rate was taken, on an earlier pixel before the retune
of design note 3.11, from 1000 rows drawn from the model at tt (``make
falsedir``, seed 7, 12 minutes on two cores). The spreads of each pixel's
I_ps, I_pl, I_n, k_F and k_F' come from six mismatch runs of the schematic
master, 17 pixbias loads and 17 pixels with the kit's mismatch models:
1.3%, 1.7%, 1.5%, 7.3% and 7.0% at DSET 0, and 1.8%, 2.2%, 2.0%, 9.0% and
8.6% at DSET 3. Each row ran the direction stimulus (light-on edges only,
every pixel turned dark at once) at DSET 0 and 3. There was no null pulse
and no missed preferred pulse in 64,000 pixel events, and the narrowest
preferred pulse was 678 ns at DSET 0 and 805 ns at DSET 3. The model is
checked on transistors only for the fall delay. Its light-on timing and
its pulse decisions (the extracted inverter trips, no gate delay) are not,
the draws are independent, so the photodiode load that k_F and k_F' share
is not correlated, and the capacitors get no mismatch.

8. Sequencer layout
===================

The sequencer is synthesised, placed and routed on the kit's standard
cells by the kit's OpenROAD flow (flow/, ``make flow``). TCLK is
constrained at 1000 ns. Each DIR line is a clock of its own with a 100 ns
pulse, asynchronous to TCLK, because the sequence orders the clear and the
read of the capture flops with whole TCLK cycles. RST_N keeps its recovery
and removal checks against TCLK. Every path carries a 5% derate, early
and late, and the flow times its slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners. The following table gives the figures of the flow
bench.

================================ ===================
Quantity                         Value
================================ ===================
Die                              145.1 um by 145.1 um
Cells                            269, 48 of them flip-flops
Cell area                        4,690 um2
Routing violations               0
Setup slack, slow and fast       798.0 ns, 799.2 ns
Hold slack, slow and fast        0.407 ns, 0.168 ns
================================ ===================

.. figure:: plots/sokbias_seq_layout.png

   Routed sequencer, without the top-metal supply rings.

9. Curves
=========

The curves are drawn by ``scripts/plots.py`` (``make plots``) from the
records of the runs below, and nothing is simulated in drawing them.
Extracted core means the reference and master extracted from their
layouts, with the pixel, pixbias, injector and test mirror as schematics;
drawn blocks means the pixbias extracted too. The pixel before the retune
of design note 3.11 is marked as earlier, the retuned pixel before the F'
load change of design note 3.13 as retuned, and the pixel with it as
present.

========================= ============================================ ==========================================
Figure                    Run                                          View
========================= ============================================ ==========================================
Delay against DSET        make delays, no mismatch                     extracted core, earlier pixel
Reference against supply  line bench at tt, 0 C, 27 C and 70 C         reference and master extracted
Start-up                  start-up bench at ss_cold, 1 us ramp         reference and master extracted
Fall-delay spread         make mc SEED=7 SAMPLES=30, tt, 20 ns half    drawn blocks, retuned pixel
Tester sequence           tester bench of CI, tt, DSET 0               drawn blocks, present pixel, Icarus
Light step                mismatch sample 1 of CI, tt                  drawn blocks, present pixel
========================= ============================================ ==========================================

.. figure:: plots/delay_dset.png

   Mean fall and rise delay of the 16 pixels against DSET (section 5).

At trim code 1000 the reference rises with temperature, from 0.899 uA at
0 C to 0.996 uA at 27 C and 1.158 uA at 70 C (tt, 1.2 V). From 1.08 V to
1.32 V it changes by 1.11%, 1.05% and 0.99%.

.. figure:: plots/iref_vdd.png

   Reference current against supply at tt.

After the 1 us ramp at ss_cold, on the start-up bench (the reference into
the master input alone, without the test mirror, its transient started
from the bench's on-state node guess; the row's reference starts later),
the reference stays below 10% of its final 0.803 uA until 4.07 us, passes
half of it at 4.34 us and enters the 1% band at 5.01 us, 4.01 us after t0
(the supply reaching 1.08 V). The bench records only the current, so the
supply trace is the ramp of its source.

.. figure:: plots/startup_ss_cold.png

   Reference current after the 1 us supply ramp at ss_cold.

``make mc SEED=7 SAMPLES=30`` (its 20 ns half, with the four samples
that stopped run again at 5 ns) on the retuned pixel with the drawn blocks
merged gives every one of the 60 samples a fall sigma: 1.54% to 3.32%
(mean 2.29%) at DSET 0 and 1.69% to 3.51% (mean 2.48%) at DSET 3
(doc/mismatch.rst, section 3). Before the retune the same draw gave 1.89%
to 4.60% and 2.20% to 5.16%. The figure below is drawn from the samples
that completed at 20 ns: over the 30 at DSET 0 the fall delays of the 480
pixels have a sigma of 2.26% about their row means, and over the 26 at
DSET 3 it is 2.50%. The furthest pixel lies 6.7% from its row mean. The
same command with the reference and master on their schematics (``make
mc SEED=7 SAMPLES=30 SCHEMATIC=1``) was run only on an earlier pixel,
whose draw differs.

.. figure:: plots/fall_spread.png

   Fall delay of each pixel against its row mean, 30 mismatch samples at
   each setting (those that stopped at 20 ns left out).

In the tester sequence TEST_EN rises at 3.75 us and INJ_EN at 4 us.
The preferred sweep turns on INJ0 to INJ16 one per microsecond from 37 us,
and each DIRn rises through VDD/2 0.81 us after INJn and stays above it
for 698 ns to 700 ns (837 ns to 840 ns as the bench's area over VDD).
TDO carries the 16 preferred bits (ones) from 62 us to 78 us and the 16
null bits (zeros) from 136 us to 152 us. The null sweep, from INJ16 at
111 us to INJ0 at 127 us, gives no DIR pulse. When every injector turns
off at once (78 us and 152 us), no DIR line rises above 0.01 mV at
nominal (no mismatch). The record is of the tester run at tt, DSET 0 in
the CI run of section 4 (present pixel, reference and master merged),
which read 1111111111111111 0000000000000000, and runs to 153 us.

.. figure:: plots/tester_sequence.png

   Tester pins over the self-test sequence at tt, DSET 0.

The two figures below show the light, F and R of pixels 0 to 15 for one
light step on every pixel at once, from mismatch sample 1 at tt, the
draw of the sign-off (the CI run of section 4, present pixel, drawn
blocks merged; fall sigma 1.38% and 1.47%). The bias is settled before
the light comes at 5 us. At DSET 3 R crosses VDD/2 at 11.9 us to
12.3 us and is still falling when the light goes off at 15 us; it
returns to VDD once F' has recovered, 3.0 us to 3.3 us after light-off
(at DSET 0, 0.77 us to 0.83 us).

.. figure:: plots/light_step_dset0.png

   Light step at DSET 0.

.. figure:: plots/light_step_dset3.png

   Light step at DSET 3.

10. Layout
==========

The reference (13,083 um2) and the master with its 51 legs (65,443 um2)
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
   injector units and legs with a substrate tap strip up every gap, and
   the pMOS array at the right end.

11. Open items
==============

Every row not met stands in ``signoff/pending`` with its reason. Nine
rows miss a figure only because the direction run at ff_hot, DSET 0
stops with "timestep too small" at 55.76 us (design note 4.4) in the
CI run of 945897e, the first on the master with its substrate tap
strips (design note 5.10): direction_preferred, direction_null,
t_window, null_lead, pulse_width, run_end, dark_preferred, dark_null and
op_direction. The five other direction runs meet them. The tester run at
ss_cold, DSET 0, which stopped at 41.91 us on the master before the tap
strips, completes in that CI run with all 32 bits right. The figures of
sections 4 to 9 come from runs of the master before the tap strips,
as each names, and were not run again on the present master.

The settling times of ``make settle``, the delays of ``make delays``, the
light levels of ``make robust`` and ``make bright``, and the curves of
delay, reference and start-up in section 9 come from runs of the pixel
before the retune, made on 2026-12-22 at commit c0fc1e6, as each names;
the spread curve is of the retuned pixel before the F' load change of
design note 3.13, and the tester sequence and light-step curves are of
the present pixel (CI run of section 4). ``make mc
SEED=7 SAMPLES=30`` on that pixel gave a worst fall sigma of 3.32% and
3.51% at DSET 0 and 3 over 30 samples each (doc/mismatch.rst); it was not
run again on the present pixel. The run cost of CI is given in the
README: 234.1 core-minutes in the CI run of section 4 and 287.2 in that
of 32e8918, the same sources on a slower hour, over the 200 of the run
budget.
