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

Every figure below comes from one whole run of `signoff run
signoff/sokbias.toml` with Gear integration (the CI run of commit 428b771
on a clean clone; the CI runs of 6c76128 and 150b626 gave the same figures
row for row), in which every row bench and the trim search simulate the reference
and the master extracted from their layouts (build/layout), with the
parallel fingers of each device merged into one instance (build/merged),
and the pixel, pixbias, injector and test mirror from their schematics.
The view column says which. Each row gives its worst figure over the
corners, delay settings and mismatch samples that it names.

| Row | Limit | Worst figure | Where | View | Run (bench) | Status |
|---|---|---|---|---|---|---|
| fall_mismatch | at most 6 % | 4.11 % | tt, DSET 3, sample 5 | extracted core | mismatch, 5 samples at DSET 0 and 3 | met |
| fall_mismatch_stretch | at most 4 % | 4.11 % (2 of 10 samples over 4 %) | tt, DSET 3, sample 5 | extracted core | mismatch | not met (stretch, gates nothing) |
| fall_mismatch_logic (project) | at most 6 % | 3.74 % | tt, DSET 3, sample 5 | extracted core | mismatch | met |
| iref_trimmed | at most 5 % | 1.72 % | ss_cold, 27 C, 1.08 V | reference and master extracted | trim | met |
| iref_line | at most 3 % | 1.32 % | ss_cold | reference and master extracted | line | met |
| startup_ramp_1us | at most 20 us | 4.01 us | ss_cold | reference and master extracted | startup | met |
| startup_ramp_10ms | at most 20 us | 0 us | every corner | reference and master extracted | startup | met |
| testpin_copy | at most 2 % | 0.55 % | ss_cold, sample 5 | extracted core | testpin, 5 samples | met |
| direction_typ | 0 errors | 0 | tt, DSET 0 | extracted core | direction | met |
| direction_preferred | at least 16 | 16 | every corner and DSET | extracted core | direction | met |
| direction_null | 0 | 0 | every corner and DSET | extracted core | direction | met |
| flicker_null | 0 | 0 | tt, DSET 0 and 3 | extracted core | flicker | met (stretch) |
| supply_current | at most 12 uA | 7.62 uA | tt, DSET 0, lit | extracted core | supply, DSET 0 and 3 | met |
| delay_1us (project) | 0.9 to 1.1 us | 1.029 us | tt, DSET 0 | extracted core | mismatch | met |
| delay_4us (project) | 3.6 to 4.4 us | 4.065 us | tt, DSET 3 | extracted core | mismatch | met |
| t_window (project) | at least 200 ns | 524 ns | ff_hot, DSET 0 | extracted core | direction | met |
| null_lead (project) | at least 150 ns | 212 ns | ff_hot, DSET 3 | extracted core | direction | met |
| pulse_width (project) | at least 300 ns | 523 ns | ff_hot, DSET 0 | extracted core | direction | met |
| run_end (project) | at least 1 us | 1.70 us | ss_cold, DSET 3 | extracted core | direction | met |
| recovery (project) | at most 20 us | 5.52 us | ss_cold, DSET 3 | extracted core | direction | met |
| global_step_pulses (project) | 0 | 0 | every corner, DSET 0 and 3 | extracted core | mismatch, nominal | met |
| op_direction, op_mismatch, op_mismatch_samples, op_flicker, op_supply (project) | 0 | 0 | every run | extracted core | each row bench | met |
| op_tester (project) | 0 | 0 in 5 of 6 runs; 0 for the sixth at 10 ns | | extracted core | tester | **open** (tool): ss_cold, DSET 0 stops at 79.39 us at 20 ns and at 5 ns |
| injector_current (project) | 90 to 110 nA | 99.5 to 100.1 nA | tt, DSET 0 and 3 | extracted core | master | met |
| tester_bits | 0 | 0 in 5 of 6 runs; 0 for the sixth at 10 ns | every corner and DSET but ss_cold, DSET 0 | extracted core, logic in Icarus | tester | **open** (tool): ss_cold, DSET 0 stops at 79.39 us at 20 ns and at 5 ns |
| model_fall_agreement | at most 10 % | 6.58 % at tt and ff_hot; 2.87 % at ss_cold at 5 ns | ff_hot | model against a transistor slice with the core extracted | model | **open** (tool): the ss_cold slice at DSET 3 stops at 27.10 us |
| sequencer_bench | 0 failures | 0 | | RTL in Icarus | sequencer | met |
| sequencer_reset | 0 unknown bits | 0 | | RTL in Icarus | sequencer | met |
| flow_route | 0 | 0 | | routed sequencer | flow | met |
| flow_slack_slow | at least 0 ns | 0.407 ns (hold) | slow Liberty corner, 5 % derate | routed sequencer | flow | met |
| flow_slack_fast | at least 0 ns | 0.168 ns (hold) | fast Liberty corner, 5 % derate | routed sequencer | flow | met |

"Extracted core" means the reference and master extracted with the pixel,
pixbias, injector and test mirror on the schematic; the sign-off prints
such rows as met on the schematic, because part of their netlist is one.

The drawn blocks are signed off on their own, each end SIGNOFF PASS with
zero DRC errors, LVS matched and its row met on the extraction at tt,
ss_cold and ff_hot. Each configuration simulates, and matches against the
schematic and Magic's capacitance, the merged netlist (the master: 186
devices and 58 ports match, 5,167 fF of wiring):

| Configuration | Row | Limit | Worst figure | Where |
|---|---|---|---|---|
| signoff/sokbias_ref.toml | ref_line | at most 3 % | 1.32 % | ss_cold |
| signoff/sokbias_master.toml | leg_mismatch | at most 6 % | 1.21 % | tt, DSET 3, sample 5 |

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
filter that passes no pulse under about 4 ns, so that no pixel pulses on
a global light step at nominal (design note 3.10). Every row bench starts
from a dark-state nodeset (benches/row_nodeset.spice, written by
scripts/nodeset.py), and no run of the sign-off needed ngspice's transient
fallback for its operating point (design note 4.6). One of the 32 row
transients stops with "timestep too small": the tester at ss_cold,
DSET 0 (79.39 us, 1.4 us after every injector goes off), and so does the
model bench's transistor slice at ss_cold, DSET 3 (27.10 us). Design
note 4.4 traces such stops to ngspice retrying the kit's OSDI devices
from a diverged Newton iterate, so their rows stand in `signoff/pending`
with reasons that start with "tool:". The model bench completes with a
5 ns maximum step through the stand-in configuration and meets its row
(2.87% at ss_cold). The tester run stops at the same point with a 5 ns
step, a failed check of the stand-in, and completes with 10 ns, reading
16 ones and 16 zeros; `make standin10` judged the 10 ns step against the
5 ns reference on the direction and mismatch benches, and every figure
that both give agrees within 1% of its limit (doc/standin_10ns.rst,
design note 4.9). Its rows stay open as 'tool:' rows, since the
sign-off's run stops. The merged netlist
moved the stops: the two runs that stopped before (mismatch sample 1 at
tt, DSET 3 and the tester at ss_cold, DSET 3) complete now, and so does
the planted pixel fault's run. doc/standin.rst sets every figure of the
5 ns reference runs of the direction and mismatch benches, of the tester
at ss_cold, DSET 0 and of the model bench at ss_cold beside the
sign-off's (design notes 4.7 and 4.8): every run that completes at both
steps agrees within 1% of its row's limit (the largest share is 1.01 ns
of the 2 ns allowed on the T window at ff_hot, DSET 3), and the 5 ns step
stops mismatch sample 1 at tt, DSET 3 and the nominal mismatch run at
ff_hot, DSET 0, which complete at 20 ns and so have no reference. `make
robust` and `make bright` ran on the merged netlist and are recorded in
doc/robust.rst and doc/bright_light.rst: every run has a figure at one
step, and none stops at both. `make mc SEED=7 SAMPLES=30` ran whole on the present pixel with the
merged blocks (doc/mismatch.rst): every one of the 60 samples has a
figure at one step, the fall sigma has a mean of 3.00% and 3.34% and a
worst of 4.60% and 5.16% at DSET 0 and 3, seven samples miss the 4%
stretch limit and none the 6% limit; three runs stop at 20 ns and four
others at 5 ns, none at both.

On a clean clone beside nothing but the tools, `.ci/run` passed with an
empty HOME in 31.4 minutes on 8 cores with nothing else running (commit
428b771, 2026-12-22): the row configuration ends SIGNOFF OPEN with only
the pending rows open (its rows took 29.0 minutes and its planted faults
1.2 minutes), both drawn blocks end SIGNOFF PASS, and `make test` passes
70 tests. Its figures are those of the CI runs of 6c76128 and 150b626
row for row. The CPU time of each bench of the row configuration, taken
from the file times of its run folders in the sign-off run (each run is
one ngspice or command process on one core), is:

| bench | runs | core-minutes, CI of 428b771 | core-minutes, CI of 6c76128 |
|---|---|---|---|
| tester | 6 | 79.8 | 69.3 |
| direction | 6 | 58.6 | 52.3 |
| mismatch | 16 | 47.0 | 43.3 |
| supply | 2 | 19.7 | 18.6 |
| model | 3 | 4.4 | 4.6 |
| flicker | 2 | 3.9 | 3.1 |
| master | 2 | 2.1 | 1.9 |
| startup | 3 | 1.5 | 1.4 |
| trim | 9 | 1.3 | 1.2 |
| flow | 1 | 1.2 | 1.2 |
| testpin, line, sequencer | 19 | 0.3 | 0.2 |
| **sum** | 69 | **220.0** | **197.1** |

**The run budget of 200 core-minutes is not met in the latest runs.** The
same runs with the same figures took 187.8 core-minutes in the CI run of
150b626, 197.1 in that of 6c76128, 220.0 in that of 428b771 and 204.2 in
that of d7354c0 (whose later commits touch only README.md and doc/; tester
76.0, direction 50.8, mismatch 42.2, supply 20.3), and CI took 26.5,
28.1, 31.4 and 29.2 minutes. The work did not change: the tester
deck at tt, DSET 0, repeated on 2026-12-22 beside one other run, took
73,798 Newton iterations in 784.6 s (10.6 ms each), where design note
4.8 measured 73,869 iterations in 655 s (8.9 ms each), so the machine ran
the same decks about 19% slower that day. The row has no margin against
the speed of the machine, and the two runs that stop (the tester at
ss_cold, DSET 0 after about 8 minutes, the model bench at ss_cold) would
add about 6 core-minutes if they ran to their ends. The tester's six runs
are the largest share (design notes 4.8 and 4.10). The stand-in and the
5 ns reference runs are made outside CI and are not in that sum. CI's
aim of 30 minutes on 8 cores was met in three of the four runs and
missed in the third, by 1.4 minutes.
`make typ` took 8.7 minutes on a fresh clone with an empty HOME on the
idle machine (commit 6c76128), over its aim of 3 minutes: the build of
the netlists, both layouts, their merged netlists, the model and the
Python environment took 0.7 minutes, and the one direction run at tt,
DSET 0 took 8.0, the cost of its 34 pixel events on the row's 1,597 PSP
devices (design notes 4.5 and 4.8). `make settle`, whose deck
also takes the dark-state nodeset while its supply ramps from 0 V, was
run on the present pixel with the merged blocks (2026-12-22, commit
c0fc1e6): the bias settles 47.8 us to 60.6 us after power-up and 43.6 us
to 49.3 us after a DSET change (datasheet, section 5); each run's
operating point came from gmin stepping, with no transient fallback.

Four faults are planted, and the sign-off catches each: the start-up and
layout faults above, a slip in the sequencer
(tests/faults/seq_early_shift.patch, the shift one cycle early, caught by
sequencer_bench), and a slip in the pixel (tests/faults/pixel_f_ratio.patch,
the F stage drawn twice as wide), whose mismatch run now completes at the
20 ns step with a mean fall delay of 1.310 us, outside the 0.9 to 1.1 us
of delay_1us.

## 2 Set-up and runs

The project needs the sign-off command `signoff`, ngspice 45, xschem,
Magic, KLayout with its Python module, Icarus Verilog, OpenVAF, Yosys, the
OpenROAD flow scripts under `$FLOW_HOME` and the IHP SG13G2 kit under
`$PDK_ROOT`, all present on the project's machines. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, which lists every row and part of the
specification not met or not built yet.

    make typ      # the whole row at typical, prints the direction pulses of all 16 pixels
    make test     # tests of the delay extractor, the finger merge, the budget groups, the step comparison and the drawn arrangement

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
| scripts/ | the EXTBlock step of the layouts, the finger merge of their extracted netlists, the layout and datasheet plots, the false-direction run of the model, the mismatch budget and its expected terms, the writer of the dark-state nodeset of the row benches, the comparison of the two step settings |
| tests/ | the tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, open rows, crossings, bright-light, mismatch and robustness notes, and the stand-in tables (doc/standin.rst and doc/standin_10ns.rst, written by scripts/steps.py) |
