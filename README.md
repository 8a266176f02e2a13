# sokbias

sokbias is the bias generator, bias distribution and tester mode of a row of
16 directional motion pixels on IHP SG13G2, built from sg13_lv devices for a
1.08 V to 1.32 V supply and 0 C to 70 C. Each pixel times a light edge with
two high-impedance common-source stages, the nMOS F stage for the fall delay
and the pMOS R stage for the rise delay, and combines them with its right
neighbour into a direction bit. A bias mismatch between pixels reads as false
motion, so the row is biased with currents, not voltages. One trimmed
reference feeds a master mirror, the master sends a current leg to every
pixel, and a diode load beside each pixel turns its legs into that pixel's
own Vps, Vpl and Vn. The main figure is the pixel-to-pixel matching of the
fall delay, 6% one-sigma untrimmed.

```
 TRIM3..0                DSET1..0
    |                       |
 +--v--------+  IOUT 1 uA +-v----------+ PS,PL,NL x17 +---------+ Vps,Vpl,Vn +---------+
 | ref       |----------->| master     |------------->| pixbias |----------->| pixel   |--> DIR0..15
 | beta mult |            | mirror     |              |  x17    |            |  x17    |
 +--+--------+            +-+----------+              +---------+            +-^----^--+
    | VBP, VBPC             | VBPI (100 nA, INJ_EN)                            |    |
 +--v---------+           +-v----------+   17 legs                     PD0..16 |    | F' of the
 | testmirror |--> IPIN   | injector   |---------------------------------------+    | right neighbour
 +------------+           |  x17       |<-- INJ0..16, INJ_EN <-- sokbias_seq <-- TCLK, RST_N, TEST_EN
                          +------------+                           |     ^
                                                                   |     +-- DIR0..15
                                                                   +--> TDO
```

The reference, the master and the pixel bias diodes are drawn in Magic
(layout/); the pixel, injector and test mirror are schematics. The self-test sequencer
sokbias_seq is SystemVerilog (rtl/), placed and routed by the kit's
OpenROAD flow (flow/), and a Verilog-A model of the pixel (model/) gives
the delays from the bias.

## 1 Results

The figures below come from the CI run of commit 35dc486 on a clean
clone (`signoff run signoff/sokbias.toml`, Gear integration), on the
present pixel: the one retuned for the fall-delay spread (design note
3.11), with the F' load made 2.7 times its diode for the light-off order
(design note 3.13). Every row bench and the trim search simulate the
reference, the master and the pixel bias diodes extracted from their
layouts (build/layout), with the parallel fingers of each device merged
into one instance (build/merged), and the pixel, injector and test mirror
from their schematics. Each row gives its worst figure over the corners,
delay settings and mismatch samples that it names.

| Row | Limit | Worst figure | Where | View | Run (bench) | Status |
|---|---|---|---|---|---|---|
| fall_mismatch | at most 6 % | 3.31 % | tt, DSET 3, sample 3 | drawn blocks | mismatch, 5 samples at DSET 0 and 3 | met |
| fall_mismatch_stretch | at most 4 % | 3.31 % (10 of 10 samples under 4 %) | tt, DSET 3, sample 3 | drawn blocks | mismatch | met (stretch) |
| fall_mismatch_logic (project) | at most 6 % | 2.95 % | tt, DSET 3, sample 3 | drawn blocks | mismatch | met |
| iref_trimmed | at most 5 % | 1.72 % | ss_cold, 27 C, 1.08 V | reference and master extracted | trim | met |
| iref_line | at most 3 % | 1.32 % | ss_cold | reference and master extracted | line | met |
| startup_ramp_1us | at most 20 us | 4.00 us | ss_cold; reference into the master input alone, no test mirror, transient started from the bench's on-state node guess (the row's reference starts later) | reference and master extracted | startup | met |
| startup_ramp_10ms | at most 20 us | 0 us | every corner; same bench | reference and master extracted | startup | met |
| testpin_copy | at most 2 % | 0.55 % | ss_cold, sample 5 | drawn blocks | testpin, 5 samples | met |
| direction_typ | 0 errors | 0 | tt, DSET 0 | drawn blocks | direction | met |
| direction_preferred | at least 16 | 16 | five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| direction_null | 0 | 0 | five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| flicker_null | 0 | 0 | tt, DSET 0 and 3 | drawn blocks | flicker | met (stretch) |
| supply_current | at most 12 uA | 8.58 uA | tt, DSET 0, lit | drawn blocks | supply, DSET 0 and 3 | met |
| delay_1us (project) | 0.9 to 1.1 us | 1.020 us | tt, DSET 0 | drawn blocks | mismatch | met |
| delay_4us (project) | 3.6 to 4.4 us | 3.952 us | tt, DSET 3 | drawn blocks | mismatch | met |
| t_window (project) | at least 200 ns | 1,147.5 ns | tt, DSET 0, five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| null_lead (project) | at least 150 ns | 201.7 ns | ss_cold, DSET 3, five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| pulse_width (project) | at least 300 ns | 701.7 ns | tt, DSET 0, five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| run_end (project) | at least 1 us | 1.10 us | ss_cold, DSET 3, five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| recovery (project) | at most 20 us | 3.07 us | tt, DSET 3 | drawn blocks | direction | met |
| dark_preferred (project) | at least 16 | 16 | five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| dark_null (project) | 0 | 0 | five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| global_step_pulses (project) | 0 | 0 | every corner, DSET 0 and 3 | drawn blocks | mismatch, nominal | met |
| op_mismatch (project) | 0 | 0 | every run | drawn blocks | mismatch | met |
| op_direction (project) | 0 | 0 | five of six runs | drawn blocks | direction | **open** (tool): ff_hot, DSET 0 stops at 55.76 us |
| op_mismatch_samples, op_flicker, op_supply (project) | 0 | 0 | every run | drawn blocks | each row bench | met |
| op_tester (project) | 0 | 0 | every run | drawn blocks | tester | met |
| injector_current (project) | 90 to 110 nA | 99.5 to 100.1 nA | tt, DSET 0 and 3 | drawn blocks | master | met |
| tester_bits | 0 | 0 | every corner and DSET | drawn blocks, logic in Icarus | tester | met |
| model_fall_agreement | at most 10 % | 6.60 % | ff_hot | model against a transistor slice, drawn blocks | model | met |
| sequencer_bench | 0 failures | 0 | | RTL in Icarus | sequencer | met |
| sequencer_reset | 0 unknown bits | 0 | | RTL in Icarus | sequencer | met |
| flow_route | 0 | 0 | | routed sequencer | flow | met |
| flow_slack_slow | at least 0 ns | 0.407 ns (hold) | slow Liberty corner, 5 % derate | routed sequencer | flow | met |
| flow_slack_fast | at least 0 ns | 0.168 ns (hold) | fast Liberty corner, 5 % derate | routed sequencer | flow | met |

"Drawn blocks" means the reference, master and pixel bias diodes
extracted with the pixel, injector and test mirror on the schematic; the
sign-off prints such rows as met on the schematic, because part of their
netlist is one.

The drawn blocks are signed off on their own, each end SIGNOFF PASS with
zero DRC errors, LVS matched and its row met on the extraction at tt,
ss_cold and ff_hot. Each configuration simulates, and matches against the
schematic and Magic's capacitance, the merged netlist (the master: 186
devices and 58 ports match, 6,973 fF of wiring):

| Configuration | Row | Limit | Worst figure | Where |
|---|---|---|---|---|
| signoff/sokbias_ref.toml | ref_line | at most 3 % | 1.32 % | ss_cold |
| signoff/sokbias_master.toml | leg_mismatch | at most 6 % | 1.57 % | tt, DSET 3, sample 1 |
| signoff/sokbias_pixbias.toml | ps_copy_mismatch (project) | at most 1.3 % | 1.14 % | ss_cold, DSET 3, sample 4 |

The kit's DRC deck checks its latch-up rule LU.b (no part of N+Activ in
PWell more than 20 um from a substrate tie) only per diffusion shape, so
a long finger tied at one end passes it. `make test` runs
scripts/latchup.py on the three drawn GDS files, which measures every
part: none lies farther than 20 um from a tie. The master's nMOS array
has a tap strip up every gap for it (design note 5.10).

The pixel bias block (layout/sokbias_pixbias.tcl, 22.2 by 83.8 um) draws
the PS, PL and NL diodes of one pixel, each one upright finger of the
length of the pixel device it biases (the F load is 1.2 times as wide and
the F' load 2.7 times) with a dummy at each end. Its own row
takes sixteen copies at the PS leg current and holds the spread of the
current that each diode sets in a mismatch-free copy of its own unit to
1.3%, half in variance of the 1.8% that the design budget gives the
diode against the pixel load (sokbias architecture, section 3.1). There is no
locked limits file for this block, so its kind, corners and row are in
its configuration. Every row bench simulates its merged extraction in
all 17 places.

The planted layout fault (tests/faults/gate_via.patch, a missing via on
the master's gate line) is caught by LVS of the master's configuration.
The planted start-up fault (tests/faults/no_startup.patch, the kick device
of the reference disabled in the schematic and the layout alike) is caught
by startup_ramp_1us at ss_cold, its build making the merged netlists
anew from the patched layout; the pixel fault below is caught by
delay_1us.

The pixel passes F, F', R and its neighbour's F' to the logic through a
starved inverter and a restoring stage of two plain inverters, so every
kit-gate input and the R switch see an edge of at most 9.7 ns from 20% to
80% of VDD (design note 3.9), and DIR leaves the pixel through a glitch
filter, so that no pixel pulses on a global light step at nominal (design
notes 3.10 and 3.11). Every row bench starts from a dark-state nodeset
(benches/row_nodeset.spice, written by scripts/nodeset.py), and no run of
the sign-off needed ngspice's transient fallback for its operating point
(design note 4.6).

The fall-delay spread was traced to its devices with `make budget`
(doc/mismatch.rst, section 2): on the pixel before the retune the
photodiode load and the F stage, each 0.25/10 um, carried about 90% of
the variance. They are now 0.4/16 um, with the F load 1.2 times its pixbias
diode to hold the delay settings (design note 3.11; the F' load is 2.7
times its diode, design note 3.13). On the pixel before the F' load
change, `make mc SEED=7 SAMPLES=30` (its 20 ns half, with the four
samples that stopped run again at 5 ns) gave a mean fall sigma of 2.29% and 2.48% and a worst
of 3.32% and 3.51% at DSET 0 and 3, against 3.00%, 3.34%, 4.60% and
5.16% before the retune, so no sample of the 60 missed the 4% stretch
limit. The retune grew the pixel's gate area from 200.6 to 221.4 um2 and
the photodiode node from 71.5 to 86.6 fF dark, and the F' load adds
30 um2 more, 251.4 um2 in all (datasheet, section 4). A larger pair closed
the T window (doc/open_rows.rst, section 4).

One row transient stops with "timestep too small" in the sign-off of
the present design (the CI run of 945897e below): the direction run at
ff_hot, DSET 0 (55.76 us, during the preferred sweep, trouble reported
at dset1). Design note 4.4 traces such stops to ngspice retrying the
kit's OSDI devices from a diverged Newton iterate, so the nine rows it
feeds stand in `signoff/pending` with reasons that start with "tool:".
The same deck with a 5 ns maximum step through the stand-in
configuration (benches/standin/standin.toml) completes on commit
945897e: 16 preferred and 0 null pixels, T window 548.7 ns, pulse
546.6 ns (doc/open_rows.rst, section 2). The stops move with the circuit: this run completed on the master
before its substrate tap strips (design note 5.10), and the tester run
at ss_cold, DSET 0, which stopped at 41.91 us on that master, completes
now with all 32 bits right. doc/standin.rst sets the direction and
mismatch benches at every corner, DSET 0 and 3 and sample, run at 5 ns
on the master before the tap strips, beside the CI run of 35dc486: no
5 ns run stopped, and every figure agreed within 1% of its row's limit.
It was not run again on the present master. The 10 ns table
doc/standin_10ns.rst, and `make robust` and `make bright`
(doc/robust.rst, doc/bright_light.rst), are records of the pixel before
the retune and were not run again.

On a clean clone beside nothing but the tools, `.ci/run` with an empty
HOME on 8 cores with nothing else running FAILED on commit 945897e
(2026-12-24, 10:54 UTC, 49.4 minutes): the row configuration ended
SIGNOFF FAIL on the nine direction rows of the stopped ff_hot, DSET 0
run, which were not yet in `signoff/pending`; the three drawn blocks
ended SIGNOFF PASS. `make test` did not run in it; run afterwards in that
clone it passed 87 tests. The pending list now holds those nine rows and
no longer the two tester rows; .ci/run was not run again on the commit
that changed it. The earlier record: on commit 32e8918 (2026-12-23,
19:06 UTC) `.ci/run` passed in 43.5 minutes, the row configuration
SIGNOFF OPEN on the two tester rows, and 35dc486, the same sources,
passed three hours earlier in 35.7 minutes. The CPU time of each bench of the row
configuration, taken from the file times of its run folders in the
sign-off run (each run is one ngspice or command process on one core),
is:

| bench | runs | core-minutes, CI of 945897e | core-minutes, CI of 32e8918 | core-minutes, CI of 35dc486 | core-minutes, CI of e0efa3b | core-minutes, CI of 7e0f481 | core-minutes, CI of 428b771 |
|---|---|---|---|---|---|---|---|
| tester | 6 | 105.0 | 88.4 | 70.1 | 88.3 | 90.2 | 79.8 |
| direction | 6 | 115.4 | 112.6 | 89.7 | 60.1 | 58.1 | 58.6 |
| mismatch | 16 | 50.0 | 44.7 | 39.2 | 53.3 | 46.8 | 47.0 |
| supply | 2 | 25.4 | 25.0 | 20.5 | 21.6 | 22.3 | 19.7 |
| model | 3 | 5.6 | 5.0 | 4.6 | 4.9 | 4.8 | 4.4 |
| flicker | 2 | 4.4 | 4.1 | 3.4 | 3.4 | 3.7 | 3.9 |
| master | 2 | 2.4 | 2.8 | 2.1 | 2.0 | 2.2 | 2.1 |
| startup | 3 | 1.9 | 1.6 | 1.4 | 1.7 | 1.6 | 1.5 |
| trim | 9 | 1.8 | 1.3 | 1.3 | 1.4 | 1.6 | 1.3 |
| flow | 1 | 1.6 | 1.3 | 1.3 | 1.4 | 1.3 | 1.2 |
| testpin, line, sequencer | 19 | 0.4 | 0.4 | 0.3 | 0.3 | 0.4 | 0.3 |
| **sum** | 69 | **313.9** | **287.2** | **234.1** | **238.4** | **232.9** | **220.0** |

**The run budget of 200 core-minutes and the aim of 30 minutes of CI are
not met, and the dark-edge bench made it worse.** The CI of 945897e
took 313.9 core-minutes, its tester runs all complete (the sixth no
longer stops after 2.8 minutes) and its direction run at ff_hot, DSET 0
stopping after 13 minutes. The same runs took
287.2 core-minutes in the CI of 32e8918 and 234.1 in that of 35dc486,
three hours apart. In the CI of 35dc486 the direction runs, each with a bright bar passed both ways, took 13.2 to
16.3 minutes (89.7 core-minutes for the six), against 60.1 core-minutes
for the six runs of the light-on bench in the CI of e0efa3b; the benches that the bar did not change took less than
there (the five complete tester runs 13.5 minutes on average against
14.7, supply 20.5 against 21.6 core-minutes, mismatch 39.2 against 53.3),
so the machine was likely faster that day and the bar's cost is, if
anything, understated. Each dark edge costs the solver about as much as
a light-on edge, and the bench has twice as many (design note 4.11 gives
the steps and iterations of a run). The tester run at ss_cold, DSET 0 stops after 2.8 minutes in the CI of
35dc486, so run to its end it would add about 11 minutes, about 245
core-minutes in all; the five others took 12.8 to 14.3 minutes each. The same runs of the pixel before the retune took
187.8, 197.1, 220.0 and 204.2 core-minutes in four CI runs (150b626,
6c76128, 428b771, d7354c0) with identical figures, because the machine's
speed moved by about 19% between days (design note 4.10). KLU in place
of ngspice's Sparse solver cut a direction run by 11.5% side by side with
the same steps, but in a CI run of the row (bb8eaad) it stopped both
supply runs and a mismatch sample and broke the model bench's block decks,
so it was not taken (design note 4.11). The
stand-in and the 5 ns reference runs are made outside CI and are not in
that sum. `make typ` took 8.7 minutes on a fresh clone with an empty HOME
on the idle machine (commit 6c76128, before the retune), over its aim of
3 minutes.

Four faults are planted, and the sign-off catches each: the start-up and
layout faults above, a slip in the sequencer
(tests/faults/seq_early_shift.patch, the shift one cycle early, caught by
sequencer_bench), and a slip in the pixel (tests/faults/pixel_f_ratio.patch,
the F stage drawn twice as wide), caught by delay_1us.

## 2 Set-up and runs

The project needs the sign-off command `signoff`, ngspice 45, xschem,
Magic, KLayout with its Python module, Icarus Verilog, OpenVAF, Yosys, the
OpenROAD flow scripts under `$FLOW_HOME` and the IHP SG13G2 kit under
`$PDK_ROOT`, all present on the project's machines. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, which lists every row and part of the
specification not met or not built yet.

    make typ      # the whole row at typical, prints the direction pulses of all 16 pixels
    make test     # tests of the delay extractor, the finger merge, the budget groups, the step comparison, the drawn arrangement and the substrate ties of the drawn blocks

Both make their own Python environment under build/venv when it is absent.
`.ci/run` checks the tools, builds every netlist, the three layouts and their merged netlists, runs
`signoff run` on each configuration in `signoff/` and prints its verdict
and the pending list, then runs `make test`.

The other targets are these.

| target | what it runs |
|---|---|
| `make` | every netlist, the three layouts and their merged netlists into build/ |
| `make merged` | Magic's extraction of each drawn block (through `signoff extract`) with the parallel fingers of each device merged into one instance with m (scripts/merge.py), the netlist that every configuration simulates |
| `make corners` | every row and reference bench at tt, ss_cold and ff_hot, without mismatch |
| `make mc SEED=7 SAMPLES=30` | the mismatch and test pin benches with another draw of samples, the mismatch bench again with a 5 ns maximum step, and the master's leg spread on its merged netlist and on Magic's finger-by-finger netlist; `SCHEMATIC=1` runs the drawn blocks from their schematics |
| `make robust` | the direction and mismatch benches at tt on 20 stimuli that no row uses (light levels, light edges, sweep speeds) in five groups side by side, at 20 ns maximum step, and each group in which a run stopped again at 5 ns (`JOBS=N` sets the cores of each group), recorded in doc/robust.rst |
| `make budget` | the mismatch bench at tt, DSET 0 and 3, once with every device drawing mismatch and once with each device group alone (scripts/budget.py), and the spread expected from the devices' areas (scripts/mismatch_terms.py), recorded in doc/mismatch.rst |
| `make delays` | the mean fall and rise delays of the four delay settings at tt, ss_cold and ff_hot |
| `make standin` | every row bench of the row configuration and the model bench at every corner, setting and sample, again with a 5 ns maximum step and tripled time-outs |
| `make standin10` | the direction and mismatch benches at 5 ns and 10 ns, and the runs that stop at both 20 ns and 5 ns (`STOPPED_BOTH`, the tester at ss_cold, DSET 0) at 10 ns; writes doc/standin_10ns.rst, the 10 ns figures against the 5 ns reference |
| `make steps` | writes doc/standin.rst, every figure of the stand-in beside the sign-off's, with the runs that stop at either step (`SIGNOFF_SPEC` and `STANDIN_SPECS` name the spec folders of the runs) |
| `make bright` | the direction bench at 1 uA of light at every corner, at 20 ns maximum step and, if a run stopped, again at 5 ns, recorded in doc/bright_light.rst |
| `make settle` | bias settling after power-up and after a DSET change, recorded in the datasheet |
| `make crossings` | each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst |
| `make extract` | the drawn blocks' configurations and the row benches with the extracted blocks |
| `make signoff` | `signoff run signoff/sokbias.toml` |
| `make tester` | the production sequence on the transistor row at tt, DSET 0, printing the 32 bits read on TDO and the run folder (about 12 minutes) |
| `make sequencer` | the sequencer's Icarus testbench and reset test |
| `make flow` | the kit's OpenROAD flow on the sequencer, with a picture of the routed block |
| `make falsedir` | the false-direction rate of 1000 mismatched model rows at tt (`SEED=7`), recorded in the datasheet |
| `make plots` | the datasheet curves in doc/plots from the records of earlier runs (listed in the Makefile) |

`python -m sokbias.delays run.raw` prints the rise and fall delay of every
pixel from an ngspice raw file that holds the light nodes `lightN` (or
`light`), F and R of each pixel (`xrow.xpixN.f`, `xrow.xpixN.r`) and `vdd`.
With `--restored` it also takes the fall delay at the restored edge of F
(`xrow.xpixN.fbr`), and with `--pulses` it counts the excursions of `dir0`
to `dir15` above VDD/2; `--figures` prints the bench figures. `python -m
sokbias.oplog run.log` prints whether a run's operating point needed
ngspice's transient fallback. The raw file is read with spicelib. Python
3.10 or newer with the packages of `pyproject.toml` (`pip install -e
'.[test]'`).

## 3 Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf schematics (xschem), the sources of every netlist |
| layout/ | Magic Tcl scripts that draw the reference, the master and the pixel bias diodes |
| rtl/ | the self-test sequencer sokbias_seq (SystemVerilog) |
| tb/ | its testbench, behavioural row and reset test (Icarus) |
| flow/ | the OpenROAD flow configuration, constraints and result reader of the sequencer |
| model/ | the Verilog-A delay model of the pixel |
| row/ | the 17-pixel row and its estimated wire loads (SPICE) |
| benches/ | the row, reference, tester, model and sequencer benches, benches/blocks/ with each block's shortest bench, benches/crossings/ with the crossing corners, benches/standin/ with the configuration of the stand-in runs |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sokbias/ | the delay extractor |
| scripts/ | the EXTBlock step of the layouts, the finger merge of their extracted netlists, the layout and datasheet plots, the false-direction run of the model, the mismatch budget and its expected terms, the writer of the dark-state nodeset of the row benches, the comparison of the two step settings, the substrate-tie distance of the drawn blocks |
| tests/ | the tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, open rows, crossings, bright-light, mismatch and robustness notes, and the stand-in tables (doc/standin.rst and doc/standin_10ns.rst, written by scripts/steps.py) |
