====================
sokbias design notes
====================

Each note below records a design failure met while the row was built,
retuned and drawn, with its cause and its fix. Unless a note names the
extracted layout, its figures are from block or row benches on the
schematic at the corners named.

1. Reference
============

1.1 Line change of the plain core
---------------------------------

The first core used plain long-channel nMOS devices and its output moved 5%
to 7% from 1.08 V to 1.32 V. The cause is the drain-voltage sensitivity of
weak-inversion nMOS in the kit's models, about 40% of current per volt at
L = 4 um and still 22% per volt at L = 20 um. Each core nMOS was split into
a lower device under a wider upper device on the same gate, which holds the
lower drain near 2 UT. The line change dropped to 1.0% at tt. The split adds
no bias line and costs about 50 mV of headroom.

1.2 Start-up fighting the core
------------------------------

With a small sense device (1/2 or 5/2 um) the start-up could not pull its
node low once the core gate sat near 0.1 V, so the kick stayed on in normal
operation and the line change rose to 27% at ss_cold. The sense device is
now a copy of the core's lower nMOS, which clamps the start-up node once the
core runs.

1.3 False zero settle time
--------------------------

The first start-up bench printed 0 us at every corner. In an ngspice control
block ``>`` is taken as output redirection, and a value from the operating
point run is gone after the transient. The bench now compares with ``gt``
and ``le`` and carries the operating point in a shell variable.

1.4 Planted start-up fault caught at one corner only
----------------------------------------------------

With the start-up kick device disabled, the reference still starts through
leakage at tt and ff_hot, because at near-zero current the core's loop gain
of 8 makes the zero state unstable. The fault shows only at ss_cold, where
the 1 us ramp figure becomes 24.2 us. The design was not weakened to make
the fault visible at more corners.

2. Master mirror
================

2.1 Two labels on one pin
-------------------------

Labels vgn and id0 on the same drain of input unit 0 left the unit without
its diode connection and xschem exited with status 10. Every pin end now
carries exactly one net label.

2.2 One wide finger against narrow legs
---------------------------------------

An input unit drawn as one 66.7 um finger was about 7.6 times stronger than
33 legs of 2 um because of the narrow-width effect, and the legs carried
3.95 nA instead of 30 nA. Each unit became 33 fingers of 2 um plus a stack
of three leg devices; the retune of note 3.6 later gave unit 0 30 fingers
and no stack.

2.3 No room for a wide-swing nMOS cascode
-----------------------------------------

Long sg13_lv nMOS at these current densities has a gate-source voltage of
only 0.07 V to 0.25 V, less than the saturation voltage of the main device
plus that of the cascode. The input became a stacked diode, so every leg's
main device runs at the input's drain voltage.

2.4 Leakage of the off input units at ff_hot
--------------------------------------------

The off unit switches (2/0.5 um, gate-source 0 V) leaked about 9 nA each at
ff_hot, which made PS 2.7% low and the injector 13% high. A 1/8 um switch
instead added about 6 nA of gate tunnelling per unit and made PS 8% high at
DSET 3. Two small switches in series fixed both.

2.5 Headroom ramp too fast
--------------------------

The block bench first moved the leg drain so fast that its displacement
current read as a 1% drop at 3.7 nA. The ramp now runs at 4 mV/us.

2.6 Leg area
------------

Legs of 40 um2 gave 1.9% sigma on PS at DSET 3, because the model's gm/Id
there is about 32 /V rather than 24. The leg length went to 40 um (80 um2),
which gave 1.29% over 5 samples.

3. Pixel
========

3.1 DIBL of the R load
----------------------

With the R load at L = 20 um its current was 25% high with R at VDD. The
load and its pixbias partner went to L = 40 um.

3.2 F' stuck mid-rail at ff_hot, DSET 3
---------------------------------------

With a 1/10 um photodiode load the dark photodiode node sat near 20 mV at
ff_hot, and the F' stage mirrored 3.8 nA of dark current against an I_pl of
3.75 nA, so F' stopped mid-rail. The photodiode load and the stages went to
W/L = 1/40 at L = 20 um (since changed, note 3.6).

3.3 Short F' lead at tt, DSET 3
-------------------------------

Stages at L = 5 um drew extra current through DIBL and the F' lead fell to
150 ns. Stages at L = 20 um restored about 250 ns. The retune of note 3.6
uses 0.25/10 um stages; its smallest null lead is 215 ns (ff_hot, DSET 3).

3.4 Rejected inverter changes
-----------------------------

A second starved stage slowed the edges into the kit gates and lost the
preferred pulse at ff_hot, DSET 3. A longer inverter pMOS (L = 8 um) lowered
the trip by only 40 mV but added about 15 fF on each input. Both were taken
out.

3.5 Slow recovery of F' at the 4 us setting
-------------------------------------------

In the first row runs at DSET 3 the first pixels of the right sweep gave no
pulse (tt: pixel 0, ss_cold: pixels 0 to 4), and the ff_hot run did not
finish. The preferred sweep starts 24 us after every pixel goes dark, and
F' had not yet climbed back to the trip of its starved inverter. Two terms
make F' slow there. The photodiode node carried about 340 fF of gate on top
of its 50 fF, so the photodiode current took several microseconds to fall
below the F' trip current, and the dark current reaches F' multiplied by
the mirror ratio of 2 and by the drain-voltage gain of the F' stage, which
leaves little of the 3.75 nA of I_pl to charge the node. The photodiode
load and the three stage units were cut from 0.5/20 um to 0.35/14 um at the
same W/L, halving the gate on the photodiode node. tt and ff_hot then gave
all 16 pulses and ss_cold 14 (pixels 0 and 1 miss), while the fall-delay
sigma at DSET 3 rose from 3.3% to 3.7%. In a row run at ss_cold F' of
pixel 0 was still at 0.65 V when its light came, below the inverter trip
near 0.7 V. The row at ss_cold, DSET 3 stays open.

3.6 Delay settings off nominal
------------------------------

The first cut gave mean fall delays of 1.89 us at DSET 0 and 6.45 us at
DSET 3, which fit tau_F = 0.37 us + 45.6 fC / I_ps. With a fixed part in
the delay, equal input units cannot give a ratio of 4. The photodiode load
and the stage devices went to 0.25/10 um, which cut the gate on the
photodiode node, and the input units were weighted:
unit 0 has 30 leg fingers and units 1 to 3 have 33 1/3 each (33 fingers
and a stack of three), so I_ps = 1 uA / (30 + 33.3 DSET), 33 nA at DSET 0
and 7.7 nA at DSET 3. The fall delay times I_ps is then 31 to 34 fC over
the four settings, and the mean fall delays at tt are 1.03, 2.07, 3.08 and 4.06 us
(``make delays``, reference and master extracted).

3.7 T window against I_ps
-------------------------

Raising I_ps to shorten the fall delay closes the T window: on light-on F
falls with the light current less I_ps, and near 65 to 70 nA of I_ps R's
inverter switched before F's. A mirror ratio of 2 on the F stage was
rejected, as it needed about 90 nA of I_ps and brought the supply near
12 uA. I_ps stays at 33 nA at DSET 0 with a ratio of 1. At ff_hot, DSET 0
the window was then only 300 ns on the schematic, so the R node cap went
from 5.2 to 5.8 um square, which slows R's fall on light-on, and the R
load from 0.5/40 to 1/80 um at the same W/L; the window became 457 ns with the core extracted.

3.8 A cap lost in an edit
-------------------------

While the F' cmim (C2) was taken out, the R node cap C3 went with it, and
the rise delay read 0.43 us instead of about 1.9 us at DSET 0. It showed in
the rise column of the delay extractor and C3 was put back.

3.9 Kit gates on nanoampere edges
---------------------------------

The starved inverters on F, F', R and FPN pulled down only through their
foot on VN, a few nanoamperes at DSET 3, into the input of a kit XOR or
the R switch. Each XOR input then spent about a microsecond between the
thresholds of its two halves, the kit gates drew 1.19 uA per pixel over a
sweep at ff, 1.32 V, 70 C, worst-case passives and DSET 3, and the logic
saw F's delay plus the slow fall of the foot. Each starved inverter now
drives only a restoring stage of two plain inverters (0.3/1 and 0.15/1 um,
then 0.3/2 and 0.15/2 um), whose output is the logic edge (FBR, FPBR, RBR,
FPNBR). The R switch has its own second inverter (SWG) on FPBI, and FPNBI
carries an equal dummy gate, so FPBR and FPNBR drive one XOR input each.
The foot went from 0.15/15 to 0.6/15 um, which is four times the current
and four times the area. The pixel bench (``make crossings``, three
pixels, master legs as current sources) gives at the four crossing corners
and DSET 0 and 3 every restored edge from 20% to 80% of VDD within 9.7 ns,
every restored trip within 63 mV of its starved stage's own trip
(referred to the slow node), a peak foot current of 85 nA at ff, 1.32 V,
70 C and DSET 0, and a sweep current of 35 to 240 nA per pixel.

The second inverter was first drawn at L = 0.5 um, which gave edges of
1 to 8 ns. In the row, 17 pixels then flipped their FP chains within one
20 ns step on a global light step, and the nominal mismatch run at ff_hot,
DSET 0 stopped 0.29 us after every light came on. At L = 2 um the same run
(taken to 8 us) went through. Note 4.6 tells what the row runs gave.

3.10 DIR pulses on a global light-off
-------------------------------------

On a global light-off F recovers first and T goes high until R recovers.
R recovers only once F' has recovered and the R switch has turned on, so
the two S inputs of every pixel flip while T is high. At nominal they
flip together, and the kit XOR glitches when both of its inputs change at
once. In the pixel bench at ss_cold, DSET 0, with all three lights
switched off at once, T of pixel 1 was high from 11.072 us to 11.175 us,
FPBR and FPNBR fell 0.4 ns apart at 11.106 us, and S and DIR crossed
VDD/2 for about 0.5 ns. Equal loads on the two S inputs shrink the skew
but cannot remove the glitch. With FPN16 tied to VDD the long pulse of
pixel 15 was gone, and in the nominal mismatch runs of the row at DSET 0
(tt, ss_cold and ff_hot) pixels 1 to 15 each crossed VDD/2 for 0.7 ns to
1.3 ns on the global light-off, and pixel 0 for 28.6 ns to 43.2 ns.

Two causes were then separated on a scratch chain of five pixels (the
pixel bench's bias, every light on at 2 us and off at once, 20 ns
maximum step; the chain is not kept in the repository), with the width
taken as DIR's area over VDD:

- Pixel 0's FP0 carried the row's dummy gate (a 0.6/1 um pMOS and a
  0.15/1 um nMOS with their drains on the rails), where every other F'
  carries a neighbour's starved inverter, whose drain swings while F'
  recovers and kicks F' through its gate-drain capacitance. F' moves over
  microseconds, so a few millivolts of kick move its edge by tens of
  nanoseconds. With the dummy gate DIR0 was high for 39.6 ns (tt),
  21.2 ns (ss_cold) and 57.1 ns (ff_hot); with a copy of the neighbour's
  FPN input on FP0 (the starved inverter with its foot on NL0, the first
  restoring stage, and the gates that FPNBI drives) 0.8 ns, 0.5 ns and
  1.5 ns, as on the inner pixels. The row and the pixel bench now carry
  that copy.
- The nanosecond glitches are the XOR's. DIR is now the AND's output DA
  through a glitch filter: an inverter of L = 4 um (pMOS) and 8 um (nMOS)
  into a 1/1 um gate capacitor on DG, then a plain output inverter. On the
  scratch bench a single pulse through a kit AND and that filter came out
  as follows. A 2 ns pulse left 0.27 ns, 0.003 ns and 0.38 ns of area
  (tt, ss_cold, ff_hot) with a first trial of L = 2 and 4 um, and at most
  0.007 ns with the sizes chosen. With the sizes chosen 5 ns gave 0.6 ns to
  1.7 ns, 10 ns gave 7.9 ns to 8.5 ns, and 300 ns gave 298.3 ns to
  298.7 ns. The filter delays DIR's rising edge by 6.5 ns to 7.6 ns and
  its falling edge by 4.9 ns to 6.1 ns. In the chain every inner pixel's
  DIR then stayed below 6 mV over both global steps at the three corners.

In the row (``signoff sim signoff/sokbias.toml mismatch --corner
tt,ss_cold,ff_hot --at dset=0,3 --samples 0`` on commit a03d857) no pixel's
DIR crosses VDD/2 on either global step at any corner at DSET 0 or 3, and
the mean fall delays are those of the pixel before the change (1.0307 us
at tt, DSET 0, 4.066 us at DSET 3). With mismatch the skew of the two S
inputs is tens to hundreds of nanoseconds, and such pulses pass the
filter; their widths are in the datasheet, section 4.


3.11 Photodiode pair against the T window
-----------------------------------------

The mismatch budget (doc/mismatch.rst, section 2) put about 90% of the
fall-delay variance in the photodiode load M1 and the F stage M2, each
0.25/10 um. A threshold step of 1 mV in either moves the fall delay by
0.8% to 0.9%, so their 2.5 mV of threshold sigma gave 2.9% and 3.1% at
DSET 0 and 3.

The first retune drew both at 0.5/20 um (10 um2, half the threshold
sigma) and left the F' stages at 0.25/10 um, so that only the pair's gate
was added to the photodiode node. The larger node lengthened the fall
delay to 1.35 us at tt, DSET 0, and the F and F' loads went to 1.35 times
their pixbias diodes (2.7 um wide) to bring it back to 1.04 us. On
light-on the larger node and the larger F load then delayed F's
restored edge by 0.45 us in a one-pixel run at ff_hot, DSET 0, and the
direction run at ff_hot, DSET 0 gave a T window of 189 ns and a narrowest
preferred pulse of 187 ns, against 200 ns and 300 ns. Six samples of
``make mc SEED=7`` at DSET 0 that had finished gave 1.63% to 2.55%
before the run was stopped.

A one-pixel scan at ff_hot, DSET 0 (master legs as current sources,
light on at 100 nA) set the T window of each pair size against its
threshold sensitivity, with the F load ratio chosen for a fall delay near
1.03 us at tt. The pair at 0.4/16 um (6.4 um2) with loads at 1.2 times
their diodes gave a T window of 372 ns in that scan and is the second
retune. A larger pair closes the window further (0.45/18 um: 297 ns). A
larger R node capacitor reopened the window in the scan (the 0.5/20 um
pair with C3 at 6.6 by 6.6 um: 432 ns), but it lengthens every R edge,
where the end of the direction run at ss_cold, DSET 3 had only 1.7 us to
spare, so it was not tried in the row.

The second retune kept every direction margin at every corner (direction
runs of commit a990551: T window at least 354.7 ns and narrowest
preferred pulse 353.1 ns at ff_hot, DSET 0, null lead at least 246.8 ns
at ss_cold, DSET 3). Its nominal mismatch run at ff_hot, DSET 3 then let two
pixels' DIR cross VDD/2 for up to 0.62 ns, about 5 us after the global
light-off, while F' and R recover. The glitch filter's gate capacitor MGC
went from 1/1 um to 1/2 um, twice the capacitance that sets the filter
time. At 20 ns that run then stops (doc/open_rows.rst, section 2); at
5 ns it completes with no excursion.

3.12 Model load current
-----------------------

The model bench gave each pixel's F and F' loads the current of their
master legs. With the loads wider than their pixbias diodes the model's
fall delay came out 11% to 14% longer than the transistor slice at every
corner. The bench now reads each load's own current at its diode's drain
voltage from the DC sweep it already makes.

3.13 Light-off order of F, F' and R
-----------------------------------

On light-off T = F xor R opens on whichever of F's and R's restored edges
comes first, and R follows F' through SWG, the R switch and R's own
inverters, so R always recovers after F'. In the null direction S stays
high until the pixel's own F' has recovered, so F must recover after R.
With the F' load at 1.2 times its diode (2.4/10 um, I_pl = I_ps) and twice
the mirror ratio, F' crossed back only when the mirrored light fell below
I_pl / 2, half of F's threshold, and then climbed to the high trip of its
starved inverter. F recovered first, and on a dark edge crossing the row
every pixel pulsed in the null direction: 16 pixels at tt, DSET 0, T
rising 66.4 ns before F' recovered, and preferred dark-edge pulses of
80.0 ns (direction run at tt, DSET 0 of commit ebf2621).

The F' load M6 went to 5.4/10 um, 2.7 times its diode, so that F'
crosses back once the mirrored light falls below 1.35 times the leg
current, above F's 1.2 times, and then charges at 2.7 times the leg
current. On light-on F' then starts to fall later than F, at that same
current, but falls at twice the light less I_pl, so the light-on null
lead shrinks. A scratch chain of three pixels (master
legs as current sources, the bar stimulus of the direction bench, not
kept) set the width: from 2.4 um to 3.6, 4.8, 5.4 and 6 um the light-on
null lead at ss_cold, DSET 0 went from 450 ns to 380, 290, 237 and
177 ns, and the light-off margin of F's restored edge after R's from
-35 ns to 176, 315, 366 and 408 ns (at tt, DSET 0: -150, 136, a stopped
run, 393 and 448 ns). The width costs 30 um2 of gate on the PL line and
none on the photodiode node.

In the row (``signoff sim signoff/sokbias.toml direction`` at each corner
and DSET 0 and 3, one run each on this pixel, all complete at 20 ns with
no transient fallback) no pixel pulses on the null dark edge and all 16
on the preferred one, T rises at least 66.4 ns after F' has recovered
(ff_hot, DSET 0), and the narrowest preferred dark-edge pulse is 297.2 ns
(ff_hot, DSET 0). The light-on rows hold: null lead at least 201.7 ns
(ss_cold, DSET 3; 246.8 ns before), T window at least 548.4 ns, preferred
pulse at least 546.3 ns, run end at least 1.10 us and recovery at most
3.07 us. The direction run at ff_hot, DSET 3, which stopped at 20 ns on
the earlier pixel, completes. The CI run of 35dc486 gave the same
figures. The same six runs with a 5 ns maximum step (doc/standin.rst)
move the dark-edge margins by at most 0.64 ns (T after F', ss_cold,
DSET 3: 614.66 against 615.30 ns) and 1.71 ns (narrowest preferred
dark-edge pulse, ss_cold, DSET 0: 462.30 against 464.01 ns), and give
the same counts.

In the mismatch samples of that CI run no DIR crosses VDD/2 on either
global light step, where on the earlier pixel 14 to 16 pixels pulsed at
DSET 0 (datasheet, section 4). The larger F' load also makes R fall
later on light-on: the nominal rise delay at tt is 2.106 us and
6.985 us at DSET 0 and 3, against 1.959 us and 6.945 us before.


4. Row runs
===========

4.1 Time step too small in the row transient
--------------------------------------------

Row transients stopped with "timestep too small" at a control pin node
(trim3, inj_en or inj1), at different times for different runs: 19.5 us
with Gear at reltol 1e-4, 29.6 us with Gear at reltol 1e-3 and KLU, 30.2 us
at ss_cold, 7.5 us at ff_hot and 16.5 us in one mismatch sample with the
sparse solver. Each such node is a MOS gate behind the 1 kOhm pin drive.
A 0.5 pF pad capacitance on every control pin cured the ss_cold case but
not the other two. A shunt of 1e12 Ohm from every node to ground (rshunt)
cured those two, but the ff_hot run then stopped at 27.4 us on inj14, while
the kit gates of all 17 pixels crawl through their thresholds as F'
recovers. That run went through with trapezoidal integration, and with
Gear at reltol 1e-4 in twice the time, but not with Gear at maxord 2 or
with looser vntol and abstol. Trapezoidal integration in turn stopped
two mismatch samples at 5.5 us on trim2. Those went through when the low
pins sat at 1 mV instead of exactly 0 V, so the low pins now sit at 1 mV,
as a real driver does. The next full run still stopped one mismatch sample
at 5.5 us on inj4 and the ff_hot run at 27.4 us on inj_en, both at moments
when many pixels switch together and the injector switches sit near zero
bias on every terminal. Both went through with reltol 1e-4, with either
integration method, and with gmin 1e-10. At reltol 1e-4 the full run then
stopped the ss_cold run at 8.5 us on inj13, 0.46 us after pixel 13 lit,
which gmin 1e-10 cured. The kit's MOS model keeps its own fixed gmin of
1e-15, so the option reaches only the rppd body terminals and the matrix,
and a tt run with and without it gave the same fall delay (1.8486 us), the
same rise delay within 0.01% and the same supply current within 0.05%.
The row benches then ran with trapezoidal integration, reltol 1e-4, rshunt
1e12 and gmin 1e-10 on the sparse solver; note 4.3 tells why they now run
with Gear. The shunt adds 1 pA per volt,
more than two decades below the 0.5 nA dark current. The failures were met
at fixed seeds on one machine and repeat exactly, so a full run that passes
here repeats on the same tools.

4.2 Run time of the row
-----------------------

The first direction run needed about 30 ms for each Newton iteration of the
row. The 16 capture flops that load DIR added 544 devices, while the load
they present is the single inv_1-sized inverter on their clock pin, so that
inverter now stands in for each flop.

A fresh ``make typ`` (75 us of row at tt, DSET 0) then still took 6m39s.
The transient was taken apart by counting its steps and iterations: each
Newton iteration of the row (about 1,300 PSP devices) costs about 11 ms,
and the DSET 0 run needs about 27,000 of them, 5m38s on one core. Most
steps sit at the 20 ns maximum step while the bias and the light nodes move
over microseconds, but the logic edges of the pixels need short steps, and
a longer maximum step let the step pass over them: the null lead moved by
about 9 ns and a mismatch rise delay by 17 ns, and some runs stalled. Gear
was the most accurate of the settings tried and also the slowest. The
20 ns maximum step stays, and ``make typ`` does not reach the 3 minutes
that were aimed at; its time on the current row is in the README.

4.3 Why the row transient stops
-------------------------------

With the retuned pixel and the reference and master extracted, a whole
sign-off run with trapezoidal integration stopped three row transients,
all at tt: the direction run at DSET 0 at 61.6 us (named node
xrow.xmaster.ic[3]), the direction run at DSET 3 at 13.2 us (trim3) and
the nominal mismatch run at DSET 3 at 5.2 us (trim3). Every other row run,
and all ten mismatch samples, went through.

The named node is only the first one in ngspice's node list that fails its
test. Stopped runs of the retuned row on the schematic were taken apart at the step where they stop: a kit gate of a pixel
(XOR or AND) flips inside one step while one input crawls out of a starved
inverter and the gate's other nodes are held only by nanoamperes. Newton
then moves those weakly held nodes by hundreds of volts, the kit's PSP
model, compiled from Verilog-A, has no voltage limiting, the iterates grow
to about 1e8 V and then to NaN, and ngspice retries every smaller step from
that NaN iterate, so the step collapses to 2.5e-20 s. Nothing in the bench
(pin drive, pad capacitance, tolerances) removes the flip; it moves it to
another run.

Two cures were tried on the circuit and the bench:

- Plain long-channel inverters (0.3/1 and 0.15/1 um) between every starved
  inverter and the kit gates, so that the gates see restored edges. The
  three tt runs then went through, and the crossing benches kept every
  figure within a few per cent while the kit gates drew far less current in
  a sweep (ff_wcs, DSET 3: 282 nA per pixel against 1,190 nA). But the
  operating point then failed at ff_hot, DSET 3, and in two of five
  mismatch samples at DSET 3 (in one of them with NaN on every node at the
  last iterate), and the ff_hot run at
  DSET 0 stopped at 53.2 us. A guess at the reference's running state
  (.nodeset on VBP, VBPC and IIN) and a separate operating point before the
  transient did not help. The change was taken out.
- Gear integration with the same tolerances on the pixel of the sign-off.
  The three runs that stopped went through with Gear: direction at tt,
  DSET 0 with 16 preferred pulses, null lead 365 ns and T window 967 ns;
  at DSET 3 with 16 pulses, null lead 228 ns and T window 4,242 ns; the
  nominal mismatch runs with mean fall delays of 1.028 us and 4.064 us.

The whole sign-off run with Gear then stopped two other runs: the
direction run at ss_cold, DSET 0 at 25.1 us, 2.1 us after every pixel goes
dark, and mismatch sample 2 at DSET 3 at 26.9 us, both of which went
through with the trapezoidal rule. The integration method moves the stop
from run to run; it does not remove it. Gear stays, because with it the
main function at typical (direction_typ) and both delay rows have their
figures, and the two stopped runs stand in signoff/pending. A cure of the cause itself
needs either a pixel whose kit-gate inputs and internal nodes are firmly
held at every moment, with an operating point that still converges, or
voltage limiting in the MOS model.

4.4 The stop traced into the simulator
--------------------------------------

The two runs that stop with Gear were taken apart further. Both stop when
many pixels switch together: mismatch sample 2 at DSET 3 stops at 26.92 us,
6.9 us after every light goes off, which is the rise delay at DSET 3, so
all 17 R nodes cross their inverter trips within a few tens of
nanoseconds, and the ss_cold direction run at DSET 0 stops 2.1 us after
every pixel goes dark at once. Gear at reltol 1e-3 stops mismatch sample
2 already at 5.44 us, 0.44 us after every light comes on, while all 17 F
nodes pass 0.6 V within 60 ns at the 20 ns maximum step. The stop is not
chaotic. At reltol 1e-3, moving the light-on edge by 1.7, 3.4 and 5.1 ns
moved the stop by exactly as much, and a longer run limit (itl4 = 40 in place of 10)
stopped both runs at the same instants, so the step that fails is lost
in its first Newton attempt and not after an iteration limit.

The simulator's source explains why one failed attempt ends the run. After
a failed Newton attempt ngspice cuts the step by 8 and starts again from
the last iterate. Its built-in MOS models predict their terminal voltages
for the new attempt from the accepted history, but the OSDI interface
that loads the kit's PSP model reads the last iterate itself, and PSP
has no voltage limiting. The retry therefore starts from the diverged
iterate and every shorter step fails in the same way. This is a property
of ngspice 45 with OSDI models and not of the circuit, but the circuit
decides how often a step is attempted across a flip of many kit gates.

The following runs were made on the stopped cases, each with the
reference and master extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Mismatch, tt, DSET 3, sample 2
     - Direction, ss_cold, DSET 0
   * - none (Gear, reltol 1e-4, 20 ns maximum step)
     - stops at 26.92 us
     - stops at 25.1 us
   * - itl4 = 40
     - stops at 26.92 us
     - stops at 25.1 us
   * - reltol 1e-3
     - stops at 5.44 us
     - not run
   * - reference and master from their schematics
     - operating point fails
     - not run
   * - 5 ns maximum step
     - completes, fall sigma 3.84%, mean 4.252 us
     - completes, 16 preferred and 0 null pulses, null lead 349 ns,
       T window 1,544 ns

With the 5 ns maximum step the nominal run at DSET 3 gives a mean fall
delay of 4.0673 us against 4.0636 us with 20 ns. Run later over all five
samples at DSET 3 (``make standin``), the 5 ns step stopped samples 3 and
5, which complete at 20 ns, at 5.24 us and 26.92 us: it moves the stop to
other runs and does not remove it. A whole row run with a
5 ns maximum step takes about 1.5 times as long (the ss_cold direction run
took 22 minutes on one core, beyond the bench's time limit, so it was
finished by hand from its run folder), and the row runs already fill the
CI time, so the sign-off keeps 20 ns and the stopped rows stand in the
pending list with these runs beside them. The 5 ns runs used ``signoff
sim`` with a scratch copy of the configuration whose bench decks differ
from the project's only in the maximum step; their folders were not kept.
The benches now take the maximum step from the parameter tmax, and ``make
standin`` repeats these runs from the project's own decks with tripled
time-outs.

The nominal mismatch runs at ff_hot, which the sign-off does not make
(its delay rows are at tt), stop as well at DSET 0, 1 and 2, at 5.29 us,
5.24 us and 20.52 us. With a 5 ns maximum step DSET 0 and 2 complete and
DSET 1 stops at 16.46 us, and DSET 1 completes with 10 ns (``make
delays``, recorded in the datasheet).

The tester bench meets the same stop. Run to three cycles past the end of
the sequence, it read the 32 bits correctly at tt (DSET 0 and 3), ss_cold
(DSET 3) and ff_hot (DSET 0), but the ss_cold run at DSET 0 stopped at
126.3 us, in the null sweep, after reading 16 ones, and the ff_hot run at
DSET 0 stopped at 153.3 us, 1.3 us after every injector went off and
after INJ_EN's fall had been read. The bench now ends at edge 150, one
cycle after INJ_EN falls, since nothing later is read.

Gear at reltol 1e-3 was also tried for speed. It halves the Newton
iterations of the direction run at tt, but moves the null lead by 8.0 ns
at DSET 0 and by 9.5 ns at DSET 3 and the T window by 16.5 ns at DSET 3,
against 1.5 ns and 2 ns (1% of their limits), so it was not taken. A
profile of the first 12 us of the direction run at tt spends 87% of its
time in the model evaluation of about 1,650 PSP devices (490 of them in
the extracted master, which is drawn as unit fingers), 8% in the matrix
factor and 2% in the solve. The quiet 4 us before the first light take 2
Newton iterations per 20 ns step, and each pixel event about 1,000
iterations, so the events and not the maximum step set the run time.

4.5 Where a pixel event spends its steps
----------------------------------------

The first 8 us of the direction run at tt, DSET 0, with the reference and
master extracted, were run as a deck of their own with ngspice's run
statistics (rusage). They hold the first three pixel events of the null
sweep. The run took 616 accepted and 100 rejected steps and 3,600 Newton
iterations in 98 s, 84 s of it in loading the devices (about 21 ms an
iteration). The quiet 20 ns steps take two iterations each. Each pixel
event takes about 80 accepted steps, down to 26 ps while a kit XOR output
switches, and about 900 iterations.

The same window with up to 20 Newton iterations a step (itl4, 10 by
default) and with Gear held to second order (maxord 2) gave exactly the
same counts, so no step of it was lost in Newton: the rejected steps fail
the truncation-error test, and each attempted step takes about five
iterations. A looser truncation-error test (trtol 20 in place of ngspice's
7) took 487 accepted and 35 rejected steps and 1,940 iterations in 58 s.
Whole runs were then made with trtol 20 through a scratch copy of the row
configuration that differed only in this option:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Run
     - Sign-off setting (trtol 7)
     - trtol 20
   * - direction, tt, DSET 0
     - null lead 365.31 ns, T window 966.62 ns
     - null lead 364.75 ns, T window 964.48 ns
   * - direction, tt, DSET 3
     - null lead 228.00 ns, T window 4,241.74 ns
     - null lead 226.76 ns, T window 4,241.5 ns
   * - direction, ss_cold, DSET 0
     - stops at 25.1 us
     - 16 preferred, 0 null, null lead 344.01 ns, T window 1,542.5 ns
   * - mismatch, tt, DSET 3, nominal
     - mean fall delay 4.0636 us
     - 4.0636 us
   * - mismatch, tt, DSET 3, samples 1 and 5
     - fall sigma 2.21% and 3.64%
     - 2.206% and 3.637%
   * - mismatch, tt, DSET 3, sample 2
     - stops at 26.92 us
     - fall sigma 3.836%
   * - mismatch, tt, DSET 0, samples 1 to 5
     - fall sigma 2.1035% to 3.3293%
     - the same to six digits
   * - mismatch, tt, DSET 0, nominal
     - mean fall delay 1.028 us
     - stops at 5.254 us, 0.25 us after every light comes on

The four direction runs then took 41.5 minutes of CPU, about 10 each,
where the run at tt, DSET 0 took 17 minutes with the sign-off setting. But
the T window at tt, DSET 0 moved by 2.14 ns, over the 2 ns that is 1% of
its limit, and the stop moved onto the nominal run that feeds delay_1us,
as the change to Gear moved it (note 4.3). The option was not taken. At
the tolerances that keep the figures within 1% of their limits, the run
time of the row is set by its pixel events, each of about 80 steps of
about five iterations of some 1,650 PSP devices, and ``make typ`` stays
at about 16 minutes. The same direction run with a 5 ns maximum step, as
a reference for the accuracy of the 20 ns step, gave a null lead of
365.83 ns and a T window of 965.91 ns (run through the stand-in
configuration of ``make standin``, whose tripled time-out it needed while
other runs shared the cores): the sign-off setting lies within 0.8 ns of
it, and trtol 20 within 1.5 ns.

4.6 Operating point and stops of the restored pixel
---------------------------------------------------

With the restoring stages of note 3.9 the first row runs at tt, DSET 3
lost the operating point in four of five mismatch samples: direct Newton,
gmin stepping and source stepping all failed, and ngspice found the
operating point only through its transient fallback. The fallback was
also needed by the tester at ff_hot, DSET 3 on the previous pixel. The
mismatch draw changes with every device added to the pixel, so these are
not the samples of the earlier sign-off. Direct Newton failed even at
nominal, where gmin stepping then found the operating point.

The failing sample was taken apart with operating points alone. A nodeset
of the pixel logic nodes at their rails did not help, nor did one of the
row's bias lines, nor an initial condition that held the logic nodes, nor
a larger shunt (rshunt 1e11 cured sample 1 but not samples 3 and 5). A
nodeset of every node from the nominal operating point made Newton
converge at once, and bisection showed that the pixel nodes, the bias
lines and the labelled nodes of the extracted master are all needed; the
reference's nodes are not. benches/row_nodeset.spice, written by
scripts/nodeset.py, gives exactly those: logic nodes at their rails, F,
F' and R at VDD, the photodiode nodes at 0.09 V, and the bias lines and
master nodes at their tt values, moved with the delay setting between the
DSET 0 and DSET 3 figures, with the unit nodes and decode outputs of the
master set by DSET. Newton then converged directly in samples 1 and 3 at
tt, DSET 3, at nominal tt, DSET 0 and at ff_hot, DSET 3; at ss_cold,
DSET 0 gmin stepping completes. Each row bench now prints op_fallback from
its own log. A change of the master's layout labels must be followed in
scripts/nodeset.py, since a nodeset on a missing node stops the run.

The restoring stages changed the stops of note 4.4 as well. With the
second inverter at L = 0.5 um, and before the nodeset, the direction runs
at ss_cold stopped at both settings and the nominal mismatch runs at
ff_hot, DSET 0 and tt, DSET 3 stopped, 17 pixels switching their fast
restored edges inside one step. At L = 2 um and with the nodeset, every
direction run completes; the runs that still stop are listed in the
open-rows note, section 2.

4.7 The stand-in and its reference
----------------------------------

A run that stops in the sign-off gets its figure from the stand-in: the
same deck and configuration with a 5 ns maximum step in place of 20 ns
(benches/standin/standin.toml, ``make standin``). The 5 ns step at the
sign-off's tolerances is also the reference against which a step setting
is judged, so the stand-in runs at the reference itself and needs no
comparison of its own; the cost is 1.5 to 2 times the run time. What is
compared is the sign-off's 20 ns step against it: doc/standin.rst,
written by scripts/steps.py (``make steps``), sets every figure of every
row run of the stand-in beside the sign-off's and marks each difference
against 1% of the row's limit (the table now holds the runs of the
present pixel, design note 3.13; the figures of this note are those of
its first version). On the pixel with the DIR filter the stand-in ran
through the commands of ``make standin``, a bench or corner at a time
(mismatch, flicker and supply; the tester at ss_cold; the direction
bench; the tester at tt and ff_hot, on two to four cores beside other
runs), on the circuit of the CI run of b6ce70f. Of the 120 row runs that
the table lists, every run that completes at both steps agrees within 1%
of its limit. The largest differences against that allowance are the
T window (1.04 ns of 2 ns, ff_hot, DSET 3), the fall sigma at the
restored edge (0.018 of 0.06 points, tt, DSET 0, sample 1), the null
lead (0.43 of 1.5 ns, ss_cold, DSET 3), the narrowest preferred pulse
(0.45 of 3 ns) and the mean fall delay (1.4 ns of 11 ns at DSET 0,
3.7 ns of 44 ns at DSET 3); the recovery differs by 7 ns of 0.2 us and
every count is equal. So the 20 ns step of the sign-off stands against
the reference at every corner, DSET 0 and 3 where both complete. It does
not stand at ff_hot, DSET 0 for the direction bench, whose 5 ns run
stops (below), so that one run has no reference.

Both settings stop now and then, in different runs, and no run stops at
both. On the pixel with the DIR filter the sign-off stops mismatch sample
1 at tt, DSET 3 (25.70 us) and the tester at ss_cold, DSET 3 (48.26 us);
the stand-in stops mismatch sample 3 at tt, DSET 0 (12.43 us), the
direction run at ff_hot, DSET 0 (11.30 us) and the tester at tt, DSET 3
(83.43 us), all three of which complete at 20 ns. Two more stops came with the filter and the copy on FP0:

- The model bench's transistor slice, which still carried the row's old
  dummy gate on FP0, stopped at ss_cold, DSET 3 at 26.6 us in the CI run
  of 634add5. With the row's copy of a neighbour's FPN input in its place
  (the slice should carry what the row carries) it completes at tt,
  ss_cold and ff_hot, and the model agrees within 6.58% (ff_hot).
- The planted pixel fault (F stage twice as wide) makes the mismatch run
  at tt, DSET 0 stop at 12.39 us, so the sign-off's fault check cannot see
  delay_1us go from pass to fail. At 5 ns the same patched deck completes
  with a mean fall delay of 1.313 us, outside the 0.9 to 1.1 us of the
  row. The fault stays listed, with that figure, in signoff/pending.


4.8 Run cost of the row
-----------------------

The row configuration's runs added up to about 258 core-minutes in the CI
run of a1d7b86 (tester 97, direction 65, mismatch 53, supply 23, the
command benches 10, the rest 11), against the 200 core-minutes of the
architecture's run budget. A run's cost is its Newton iterations times
the evaluation of every PSP device, so the work went into the number of
devices, the length of each run and the tester's clock; the step and the
tolerances of the sign-off were not changed.

**Merged fingers.** Magic extracts the drawn blocks finger by finger:
490 MOS instances in the master and 78 in the reference, of which 34 and
30 are dummies with all four terminals on one net. scripts/merge.py
(``make merged``, with tests in tests/test_merge.py) merges the parallel
fingers of each device into one instance with m, keeping each terminal's
junction area and perimeter (a finger drawn the other way round gives
its drain side to the source), leaves the dummies out and keeps every
wiring capacitor: 182 instances in the master and 33 in the reference.
Every configuration simulates the merged netlist through the sign-off's
extracted key, so the block sign-offs match it with the schematic (186
devices and 58 ports of the master) and with Magic's capacitance (6,973 fF
of wiring in the master). The row then holds 1,597 PSP instances in place
of 1,950. The direction run at tt, DSET 0 took 7.9 minutes against 9.9
on Magic's netlist (``-D merged=build/extracted``, both with five to
seven other runs on the machine) and gave the same figures within
0.3 ns (null lead 372.25 against 372.23 ns, T window 1,077.74 against
1,078.01 ns, recovery 1.3267 against 1.3268 us). The mismatch statistics
of a merged group are those of its sum; the comparison of the master's
leg spread on both netlists is in the mismatch note, section 3.

**Mismatch spans.** The mismatch bench held the light on for
3 + 3 (DSET + 1) us and the dark as long again. The waveforms of its
5 ns runs at every corner (stand-in of the CI run of b6ce70f) set what
the figures need: R, the last node to fall after light-on, crosses VDD/2
by 2.18 us at DSET 0 and by 8.28 us at DSET 3 (ss_cold), F is within
10 mV of its lit level 0.9 us after light-on, and after light-off the
last of F, FBR and R crosses by 1.37 us and 5.84 us. The spans are now
2 + 2 (DSET + 1) us lit and 2 + 1.5 (DSET + 1) us dark, at least 1.7 us
past the last crossing at ss_cold. The nominal runs then give the mean
fall delay within 2 ns of the longer spans (1.02878 against 1.03071 us at
tt, DSET 0; 4.06524 against 4.06602 us at DSET 3; 4.55512 against
4.55624 us at ss_cold, DSET 3). The mean fall delay at the restored edge
moves by up to 35 ns of 5.5 us at DSET 3 (it is no row; the datasheet's
figure is that of the present spans), and its spread over the pixels by
under 0.01 points in the nominal runs. A mismatch sample took 3.0 to 3.8
minutes and a nominal run about 1 minute, with the merged netlist.

**Direction bench.** Its waits were left as they are. The 5 us before
the first light edge are quiet 20 ns steps of two iterations each, about
4 s of an 8-minute run; the 24 us between the sweeps are the bench of the
architecture, which the recovery row is judged in; and the run ends 1.70
to 6.1 us after the slowest restored R edge, where the row run_end asks
for 1 us, so at most a few quiet microseconds could go. The run's cost is
its 34 pixel events.

**Supply bench.** The supply bench waited 20 us in the dark before its
bright bar. From the dark-state operating point the dark current is the
same to six digits 5 us to 10 us after the start as 15 us to 20 us after
it (5.21853 uA at DSET 0, 3.71999 uA at DSET 3), so the bar now starts at
10 us. A lit window opened 10 us after light-on at DSET 3 read 5.647 uA
against 5.539 uA after 15 us, as R and the lit stages still creep, so the
lit window keeps its 3 + 3 (DSET + 1) us.

**The tester's clock.** The tester run at tt, DSET 0 was repeated from its
own run folder with ngspice's run statistics (rusage) and its raw file:
800 s, 23,821 accepted and 4,733 rejected steps, 89,629 Newton
iterations, 674 s of it in loading the devices (7.5 ms an iteration).
A quiet clock cycle took about 116 accepted steps, where 1 us of the
direction run with no event takes 50 at the 20 ns maximum step: each
TCLK edge restarts the step at the two breakpoints of its ramp, and the
0.5 pF pad behind the 1 kOhm (a 0.5 ns tail) holds it short through the
truncation-error test on the pad's charge, about 22 more accepted steps
on each of the run's 300 edges. A pixel event of the sweeps added about
140 to 200 steps to its cycle. Without the pad capacitance on TCLK the
same run took 655 s, 17,058 accepted and 3,210 rejected steps and 73,869
iterations (18% less), and read the same 32 bits. TCLK now reaches the
input bridge through its 1 kOhm with the source's 2 ns edges; RST_N,
TEST_EN and TDO keep their pads. The sequence, the RTL and the strobes of
TDO are unchanged. Two scratch copies of the deck with a 50 ns maximum
step, with and without the pad, were stopped by hand after 9.7 minutes,
before their ends, so they have no figure. A copy with trtol 20
(ngspice's default is 7) stopped at 50.66 us with "timestep too small"
after 307 s, with every bit unread, so no change of step control was
made for the tester either.
The settings tried on the tester at tt, DSET 0, each a scratch copy of
the run's own deck on one core beside four to six other runs:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - Run time
     - Result
   * - sign-off's (20 ns, trtol 7), pad on TCLK
     - 800 s
     - 32 bits right; 23,821 accepted steps
   * - no pad capacitance on TCLK
     - 655 s
     - 32 bits right; 17,058 accepted steps; taken
   * - trtol 20, pad on TCLK
     - 307 s to its stop
     - stops at 50.66 us, no bit read
   * - 50 ns maximum step, pad on TCLK
     - stopped by hand at 9.7 minutes
     - no figure
   * - 50 ns maximum step, no pad on TCLK
     - stopped by hand at 9.7 minutes
     - no figure

**Against the 5 ns reference.** No step or tolerance was changed, but
the merged netlist and the new spans were judged against a 5 ns reference
all the same: the direction and mismatch benches at every corner, DSET 0
and 3 and every sample were run with a 5 ns maximum step on the merged
netlist (``signoff sim benches/standin/standin.toml direction mismatch
--at tmax=5n``, beside the tester and model runs below), and
doc/standin.rst then set them beside the CI run of 150b626 (it now holds
the present pixel's runs, design note 3.13). Every figure that
both give agrees within 1% of its limit: the largest shares are 1.01 ns
of 2 ns on the T window (ff_hot, DSET 3), 0.58 ns of 1.5 ns on the null
lead (ss_cold, DSET 3), 0.021 of 0.06 points on the fall sigma at the
restored edge (tt, DSET 0, sample 2), 3.7 ns of 44 ns on the mean fall
delay at DSET 3 and 7 ns of 0.2 us on the recovery. The 5 ns step stops
mismatch sample 1 at tt, DSET 3 (20.84 us) and the nominal mismatch run
at ff_hot, DSET 0 (10.27 us), which complete at 20 ns and so have no
reference.

**Result.** In the CI run of 6c76128 on a clean clone with 8 cores and
nothing else running, CI took 28.1 minutes and the row configuration's
runs added up to 197.1 core-minutes by the file times of their folders
(the README gives each bench). In the CI run of 150b626, with the same
runs and the same figures row for row, CI took 26.5 minutes and the runs
added up to 187.8 core-minutes: tester 66.4, direction 52.2, mismatch
39.2 (ten samples 3.0 to 3.8 minutes each, six nominal runs about 1),
supply 17.1, model 4.2, flicker 2.7, master 1.9, start-up 1.4, flow 1.2,
trim 1.1, and under 0.3 for the test pin, line and sequencer benches. Two
runs stop early in both (the tester at ss_cold, DSET 0 after 6.5 to 6.7
minutes, the model bench at ss_cold); run to their ends they would add
about 6 minutes, so the row comes to 194 to 203 core-minutes against the
200 of the budget: within it as measured in both CI runs, but with no
margin. A third CI run, of 428b771, measured 220.0 core-minutes for the
same runs on a slower day (note 4.10). The tester's runs are still the largest share: the 34 pixel events of its two sweeps cost what the
direction run's do, and the sequence runs 153 us against the direction
run's 66.5 to 74 us, with two clock edges in every microsecond, each of
which restarts the step at its breakpoints.

**Stops.** The merged netlist moved the stops of note 4.7, as every
change to the row has. In the CI run of 150b626 the mismatch samples, the
tester at ss_cold, DSET 3 and the planted pixel fault's run, which
stopped before, complete; the tester at ss_cold, DSET 0 stops at
79.39 us, 1.4 us after every injector goes off, and the model bench's
transistor slice at ss_cold, DSET 3 stops at 27.10 us. The tester run
stops at the same point, 79.396 us, with a 5 ns maximum step; a scratch
copy of its deck with the 0.5 pF pad back on TCLK completes at 20 ns and
reads 16 ones and 16 zeros, and the deck itself completes with a 10 ns
maximum step (``--at tmax=10n`` through the stand-in configuration, 14.9
minutes) and reads the same, with op_fallback 0. So the clock pin's
change moved the stop onto this run. The pad stays off TCLK: with it the
six tester runs would add about 12 core-minutes and the row would exceed
its budget, while the 10 ns run gives the row a figure, though one with
no 5 ns reference, so the row stays in the pending list. The model bench
now takes its maximum step from the run's parameter tmax, like the row
benches, so that the stand-in reaches it; at 5 ns it completes at ss_cold
with 2.87%. The open-rows note, section 2, lists both.

**Order of the runs.** The sign-off starts its runs in an order of its
own: in the CI runs of b6ce70f, 150b626 and 6c76128 the mismatch samples
came first, then the benches of the specification's rows in the order of
the locked limits (trim, line, start-up, test pin, direction, tester,
flicker, supply), then those of the project's rows, whatever the order of
the benches in the configuration. The tester runs, the longest, started
6 to 11 minutes in. The configuration has no key for the order, and a scratch
configuration of three one-line decks showed that an included file of
rows listed before the limits moves its rows' runs forward; the CI run of
150b626 carried the project's operating-point rows, longest bench first,
in such a file, and its runs started in the same order as before, so the
file was taken out again. The order stays the sign-off's.

4.9 A third step for the run that stops at both
------------------------------------------------

The tester run at ss_cold, DSET 0 stops at 79.39 us with the sign-off's
20 ns maximum step and at 79.396 us with the stand-in's 5 ns (note 4.8),
so neither gives its rows a figure. A 10 ns step completes it, but a
setting only stands in once its figures agree with the 5 ns reference
(architecture section 3.3), so the 10 ns step was judged like the 20 ns
step of note 4.7. ``make standin10`` runs the direction and mismatch
benches whole through the stand-in configuration at 5 ns and at 10 ns
(every corner, DSET 0 and 3, the five samples at tt) and the tester at
ss_cold, DSET 0 at 10 ns, and scripts/steps.py writes doc/standin_10ns.rst
from the three spec folders. Its targets were run by their commands on
2026-12-22, each on three or four of the eight cores, at commit c0fc1e6
with the merged netlists of the sign-off.

The 5 ns runs gave every figure of doc/standin.rst, as it then was, again to the digit,
and stopped the same two runs (mismatch sample 1 at tt, DSET 3 at
20.84 us; the nominal mismatch run at ff_hot, DSET 0 at 10.27 us). Of the
102 runs of the table, every figure that both steps give agrees within
1% of its limit. The largest shares of the allowance are 0.83 ns of the
2 ns on the T window (ff_hot, DSET 3), 0.17 ns of 1.5 ns on the null lead
(tt, DSET 0), 0.21 ns of 3 ns on the narrowest pulse and 0.93 ns of 44 ns
on the mean fall delay at DSET 3; every count is equal. The 10 ns step
stops three runs that complete at 5 ns: the direction run at ss_cold,
DSET 3 (32.08 us) and mismatch samples 4 at DSET 0 (10.45 us) and 3 at
DSET 3 (20.28 us). So the 10 ns step, like the 20 ns one, stands against
the reference wherever both complete, and stops other runs.

The tester at ss_cold, DSET 0 completes at 10 ns in 14.5 minutes and
reads 16 ones and 16 zeros with bit_errors 0, inj_errors 0 and
op_fallback 0, and VBPI settles 17.75 us after INJ_EN. Its rows
tester_bits and op_tester stay 'tool:' rows in the pending list, since
the sign-off's run stops, and name this figure. A run that stops at both
the sign-off's step and the stand-in's is still a failed check of the
stand-in, and the open-rows note, section 2, keeps it as one.

4.10 The run budget on a slower day
-----------------------------------

The CI run of 428b771 (2026-12-22, clean clone, empty HOME, 8 cores and
nothing else running) passed in 31.4 minutes, and the row configuration's
runs added up to 220.0 core-minutes by the file times of their folders:
tester 79.8, direction 58.6, mismatch 47.0, supply 19.7 and 14.9 for the
rest. Its figures equal those of the CI runs of 150b626 and 6c76128 row
for row, which took 187.8 and 197.1 core-minutes and 26.5 and 28.1
minutes. The work is the same: a copy of the tester's deck at tt, DSET 0,
run on one core beside one other run on the same day, took 73,798 Newton
iterations and 17,058 accepted steps in 784.6 s of CPU time (10.6 ms an
iteration), where note 4.8 counted 73,869 iterations and 17,058 accepted
steps in 655 s (8.9 ms) beside four to six other runs. The machine ran
the same decks about 19% slower, while the kernel counted under 20 s of
steal time from the machine's start that day to the end of these runs,
so the cause lies outside what this machine can see.
The budget of 200 core-minutes is therefore met in two of the three CI
runs and missed in the third; the row has no margin against the speed of
the machine. A fourth CI run, of d7354c0 on the same day after these
trials (its later commits touch only the README and doc/), gave the same
figures in 29.2 minutes and 204.2 core-minutes.

The file times count a run's wall time with seven others beside it. Run
beside one or two others on the same day, the same decks took less: the
tester at tt, DSET 0 784.6 s of CPU time against 873 s (14.56 minutes)
in the CI run, and the direction run at ss_cold, DSET 0 497 s and 513 s
against 542 s (9.04 minutes), 6% to 10% less. A 2-core machine runs two
at a time, so on that day the row would have cost it about 198 to
207 core-minutes, some 99 to 104 minutes on two cores before the build,
the block sign-offs and the planted faults. That is an estimate from
these two decks, not a run on two cores, which was not made.

Three levers were measured on scratch copies of the CI run's own decks
on that day, two or three runs side by side:

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Change
     - CPU time
     - Result
   * - tester at tt, DSET 0, as signed off
     - 784.6 s
     - 32 bits right; 17,058 accepted steps, 73,798 iterations
   * - TCLK from a digital oscillator (XSPICE d_osc, edges at the same
       moments) straight into the sequencer, no analog clock source
     - 709.5 s (-9.6%)
     - 32 bits right; 14,292 accepted steps, 67,100 iterations; the
       co-simulation printed "XSPICE time is behind vtime" eight times,
       where the row's step was rejected after Icarus had taken a clock
       edge, so the sequencer may run ahead of the analog solution; not
       taken
   * - direction at ss_cold, DSET 0, as signed off (trtol 7)
     - 497.4 s
     - null lead 348.61 ns, T window 1,693.93 ns (5 ns reference 348.89
       and 1,693.81 ns)
   * - the same with trtol 10
     - 488.9 s (-1.7%)
     - null lead 348.42 ns, T window 1,694.23 ns; not taken
   * - the same with trtol 12
     - 484.7 s (-2.6%)
     - null lead 348.40 ns, T window 1,693.90 ns; not taken
   * - direction at ss_cold, DSET 0, as signed off, run again beside the
       two below
     - 512.5 s
     - null lead 348.61 ns, as before
   * - the same with reltol 3e-4 (the sign-off's is 1e-4)
     - 429.0 s (-16%)
     - null lead 343.56 ns, 5.3 ns from the reference against the
       1.5 ns allowed; T window 1,690.97 ns; not taken
   * - the same with reltol 1e-3 (ngspice's default)
     - 121.2 s
     - no preferred pulse at all; not taken

None of them is worth its risk: the clock saves about 8 core-minutes of
the tester's 80 and brings a co-simulation warning into the production
test, a truncation-error setting between ngspice's 7 and the 20 of
note 4.5 saves under 3%, and a looser reltol moves the null lead out of
the accuracy rule (3e-4) or loses the function (1e-3). What remains is the cost of the pixel events
themselves (about 80 steps of five iterations each, note 4.5) on the
row's 1,597 PSP devices, which only a change of the row's device count or
of its Newton work could lower.

4.11 The bright-bar bench and the KLU solver
--------------------------------------------

The direction bench's two bright bars (note 3.13) give it 68 pixel
events where the light-on bench had 34 and two global steps. A copy of
its deck at tt, DSET 0 with ngspice's run statistics (beside three other
runs) took 14,083 accepted and 5,274 rejected steps and 92,978 Newton
iterations in 911 s, 774 s of it in loading the devices and 85 s in
factoring the matrix (6,173 equations). It took about 275 accepted steps
a microsecond while the null bar crossed (one light-on and one dark edge
each microsecond), about 430 while the preferred bar crossed, where the
DIR pulses add their edges, and 50 in the quiet span. In the CI run of
35dc486 the six direction runs took 89.7 core-minutes against 60.1 for
the light-on bench in the CI run of e0efa3b, and the row 234.1.

KLU in place of ngspice's Sparse solver was then tried as a lever that
changes neither step nor tolerance. Two copies of that deck run side by
side took 1,153 s with Sparse (factor 118 s, solve 30 s) and 1,021 s with
KLU (factor 40 s, solve 11 s), with 14,083 against 14,092 accepted steps
and the four VDD/2 crossings of DIR0 within 0.05 ns. The same deck had
taken 911 s two hours before, so the machine had slowed by about a fifth
in between. The row configuration with KLU (CI run of bb8eaad, clean
clone, nothing else running) did not hold: both supply runs stopped with
"timestep too small" (27.76 us on inj12 at DSET 0, 26.05 us on inj9 at
DSET 3), mismatch sample 2 at tt, DSET 3 stopped at 18.16 us on inj_en,
and the model bench's block decks met a singular matrix at a PSP noise
node and gave no figure, while the tester run at ss_cold, DSET 0, which
stops on Sparse, read its 32 bits. Its row runs took 253.9 core-minutes
by their folders' file times, and the rows 36.0 minutes of the CI's 38.8,
on that slower hour, so the saving could not be read off it. KLU was not taken; the row configuration runs on Sparse.

5. Layout
=========

The notes below come from drawing the reference and the master in Magic
with layout/sokbias_ref.tcl and layout/sokbias_master.tcl, checked with
``signoff run`` on signoff/sokbias_ref.toml and signoff/sokbias_master.toml
(DRC, LVS and the block rows on the extraction).

5.1 The kit generator fails on repeated calls
---------------------------------------------

Calling the kit's device generator once for every resistor segment or
every finger left Magic editing the generated cell after a few dozen
calls, and later calls failed. Each device kind is now generated once and
every copy is placed with ``getcell``; the master reads the terminal
offsets once from a probe copy.

5.2 Contacts cut to the edge of a tap
-------------------------------------

Magic cuts contacts right up to the edge of a contact area, so a tap drawn
as one contact area broke the enclosure of its diffusion. The contact
strip of every tap is now drawn 0.17 um inside the tap diffusion.

5.3 No resistor in LVS
----------------------

Magic writes rppd without its EXTBlock marker (111/0), and the kit's LVS
deck then found no resistor. scripts/extblock.py adds the marker over the
GatPoly and PolyRes of each rppd cell, grown by 0.18 um, after Magic writes
the GDS. The grown markers of neighbouring segments set the segment pitch
of 1.2 um.

5.4 Magic exits 0 on a failed script
------------------------------------

Magic in batch returned status 0 after an error in the layout script and
could leave a partial layout. The make rule now fails when the log holds an
error line or the GDS is empty, and removes the GDS.

5.5 Width per finger
--------------------

A matched pair drawn with different finger widths missed its ratio, since
the narrow-width effect of the kit's models acts per finger. The test
mirror copies the fingering of IOUT, and every master group uses the 2 um
leg finger.

5.6 Metal2 area of the ports
----------------------------

A port that ended on a short Metal2 stub broke the minimum-area rule of
Metal2. Each output stub of the master now ends in a pad large enough for
the rule.

5.7 Well taps of the pMOS bias device
-------------------------------------

MPB stood too far from a well tap. Taps now sit between all columns of
each array, under its supply lane.

5.8 A planted fault that LVS could not see
------------------------------------------

A first planted layout fault swapped the PS and PL stubs of one pixel.
LVS still matched, because the two branches are the same devices on nets
of the same kind, so the swap changes nothing that LVS compares. The
planted fault is a missing Via1 on the gate line vgn
(tests/faults/gate_via.patch), which LVS of the master's configuration
catches.

5.9 Tcl traps
-------------

Square brackets inside a string in a layout script were taken as command
substitution, and ``split`` on a string with repeated spaces gave empty
words, which placed pieces in the wrong spot without an error. The scripts
keep their data in Tcl lists and dicts.

5.10 Substrate ties along the long nMOS fingers
-----------------------------------------------

The kit's rule LU.b asks that no part of N+Activ in PWell lie more than
20 um from a substrate tie, and the kit's deck flags only a diffusion
shape that no grown tie touches. The 40.7 um diffusion of a 2u x 40u
finger, tied only on the rail below and between the columns above, broke
the rule along its middle while the deck passed. A 3.0 um pitch left
0.45 um between the gate poly of neighbouring fingers, no room for a tie
that keeps its pSD 0.30 um from the next gate, so the nMOS array stands
at 3.2 um and a tap strip (0.30 um of pSD diffusion with a contact
column and Metal1) runs up every gap from the rail to the top of the
cascodes. scripts/latchup.py grows the ties by a polygon inscribed in the
20 um circle and reports every part of N+Activ left outside; ``make
test`` runs it on the three drawn blocks (tests/test_latchup.py).
