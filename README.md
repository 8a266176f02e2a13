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

The reference and the master are drawn in Magic (layout/); the pixel,
pixbias, injector and test mirror are schematics. The self-test sequencer
sokbias_seq is SystemVerilog (rtl/), placed and routed by the kit's
OpenROAD flow (flow/), and a Verilog-A model of the pixel (model/) gives
the delays from the bias.

## 1 Results

Every figure below comes from one whole run of `signoff run
signoff/sokbias.toml` with Gear integration (the CI run of commit ee00ce5
on a clean clone, which repeated every figure of the CI run of 356e0d9), in which every row bench and
the trim search simulate the reference and the master extracted from their
layouts (build/layout) and the pixel, pixbias, injector and test mirror from
their schematics. The view column says which. Each row gives its worst
figure over the corners, delay settings and mismatch samples that it names.

| Row | Limit | Worst figure | Where | View | Run (bench) | Status |
|---|---|---|---|---|---|---|
| fall_mismatch | at most 6 % | 3.64 % over 9 of 10 samples | tt, DSET 3, sample 5 | extracted core | mismatch, 5 samples at DSET 0 and 3 | **open**: sample 2 at DSET 3 stops at 26.9 us |
| fall_mismatch_stretch | at most 4 % | 3.64 % over 9 of 10 samples | tt, DSET 3, sample 5 | extracted core | mismatch | not judged while a run stops |
| iref_trimmed | at most 5 % | 1.72 % | ss_cold, 27 C, 1.08 V | reference and master extracted | trim | met |
| iref_line | at most 3 % | 1.32 % | ss_cold | reference and master extracted | line | met |
| startup_ramp_1us | at most 20 us | 4.01 us | ss_cold | reference and master extracted | startup | met |
| startup_ramp_10ms | at most 20 us | 0 us | every corner | reference and master extracted | startup | met |
| testpin_copy | at most 2 % | 0.77 % | ss_cold, sample 1 | extracted core | testpin, 5 samples | met |
| direction_typ | 0 errors | 0 | tt, DSET 0 | extracted core | direction | met |
| direction_preferred | at least 16 | 16 in 5 of 6 runs | every corner and DSET but ss_cold, DSET 0 | extracted core | direction | **open**: ss_cold, DSET 0 stops at 25.1 us |
| direction_null | 0 | 0 in 5 of 6 runs | as above | extracted core | direction | **open**: as above |
| flicker_null | 0 | 0 | tt, DSET 0 and 3 | extracted core | flicker | met (stretch) |
| supply_current | at most 12 uA | 7.59 uA | tt, DSET 0, sweep | extracted core | supply | met |
| delay_1us (project) | 0.9 to 1.1 us | 1.028 us | tt, DSET 0 | extracted core | mismatch | met |
| delay_4us (project) | 3.6 to 4.4 us | 4.064 us | tt, DSET 3 | extracted core | mismatch | met |
| t_window (project) | at least 200 ns | 457 ns in 5 of 6 runs | ff_hot, DSET 0 | extracted core | direction | **open**: ss_cold, DSET 0 stops |
| null_lead (project) | at least 150 ns | 215 ns in 5 of 6 runs | ff_hot, DSET 3 | extracted core | direction | **open**: ss_cold, DSET 0 stops |
| recovery (project) | at most 20 us | 9.21 us | ss_cold, DSET 3 | extracted core | direction | met |
| injector_current (project) | 90 to 110 nA | 99.5 to 100.1 nA | tt, DSET 0 and 3 | extracted core | master | met |
| tester_bits | 0 | 0 in 5 of 6 runs | tt, ss_cold and ff_hot, DSET 0 and 3 | extracted core, logic in Icarus | tester | **open**: ss_cold, DSET 0 stops at 126.3 us |
| model_fall_agreement | at most 10 % | 6.3 % | ff_hot, DSET 3 | model against a transistor slice with the core extracted | model | met |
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
ss_cold and ff_hot:

| Configuration | Row | Limit | Worst figure | Where |
|---|---|---|---|---|
| signoff/sokbias_ref.toml | ref_line | at most 3 % | 1.32 % | ss_cold |
| signoff/sokbias_master.toml | leg_mismatch | at most 6 % | 1.52 % | tt, DSET 3, sample 2 |

The planted layout fault (tests/faults/gate_via.patch, a missing via on
the master's gate line) is caught by LVS of the master's configuration.
The planted start-up fault (tests/faults/no_startup.patch, the kick device
of the reference disabled in the schematic and the layout alike) is caught
by startup_ramp_1us at ss_cold (21.4 us against 20 us).

Three of the 27 whole-row runs stop with "timestep too small" when many
pixels switch at once: the mismatch run at tt, DSET 3, sample 2, the
direction run at ss_cold, DSET 0 and the tester run at ss_cold, DSET 0.
Design notes 4.3 and 4.4 trace the stop to a Newton attempt that diverges
while many kit gates flip in one step, from which ngspice restarts the
kit's OSDI devices without the prediction its built-in models have. Their
rows stand in `signoff/pending` with reasons that start with "tool:". Their
stand-in, `make standin`, runs the same decks with a 5 ns maximum step:
all three then complete and meet their rows, but two other mismatch
samples, which complete at 20 ns, stop at 5 ns (doc/open_rows.rst).

On a clean clone beside nothing but the tools, `.ci/run` passed with an
empty HOME in 63 minutes on 8 cores (commit ee00ce5; 71.5 minutes for
356e0d9): the row configuration ends SIGNOFF OPEN with only the six
pending rows open, both drawn blocks end SIGNOFF PASS, and `make test`
passes 32 tests. That is far over the 30 minutes that CI aims at. The row
configuration took 56 minutes for its rows, of which the six tester runs
took 26 to 33 minutes each (22 minutes to the stop of the one that
stops), and 6 minutes for its three planted faults.
`make typ` runs the direction deck at tt, DSET 0, which took 16 minutes on
a fresh clone with the other cores busy, against the 3 minutes aimed at;
design notes 4.2, 4.4 and 4.5 tell where the time goes. `make falsedir` took 9 minutes on two cores
on the same fresh clone and repeated the datasheet's figures.

Four planted faults are caught: the start-up fault above, the layout
fault of the master, a slip in the sequencer (tests/faults/seq_early_shift.patch,
the shift one cycle early, caught by sequencer_bench) and a slip in the
pixel that moves the model (tests/faults/pixel_f_ratio.patch, the F stage
drawn twice as wide, caught by delay_1us at 1.31 us; the model's k_F moves
from 1.0 to 1.55).

## 2 Set-up and runs

The project needs the sign-off command `signoff`, ngspice 45, xschem,
Magic, KLayout with its Python module, Icarus Verilog, OpenVAF, Yosys, the
OpenROAD flow scripts under `$FLOW_HOME` and the IHP SG13G2 kit under
`$PDK_ROOT`, all present on the project's machines. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, which lists every row and part of the
specification not met or not built yet.

    make typ      # the whole row at typical, prints the direction pulses of all 16 pixels
    make test     # tests of the delay extractor and of the drawn arrangement

Both make their own Python environment under build/venv when it is absent.
`.ci/run` checks the tools, builds every netlist and both layouts, runs
`signoff run` on each configuration in `signoff/` and prints its verdict
and the pending list, then runs `make test`.

The other targets are these.

| target | what it runs |
|---|---|
| `make` | every netlist and both layouts into build/ |
| `make corners` | every row and reference bench at tt, ss_cold and ff_hot, without mismatch |
| `make mc SEED=7 SAMPLES=30` | the mismatch and test pin benches with another draw of samples; `SCHEMATIC=1` runs the drawn blocks from their schematics |
| `make delays` | the mean fall and rise delays of the four delay settings at tt, ss_cold and ff_hot |
| `make standin` | the three row runs that stop in the sign-off, again with a 5 ns maximum step and tripled time-outs, recorded in doc/open_rows.rst (about an hour; it ends with an error while two mismatch samples stop at 5 ns) |
| `make bright` | the direction bench at 1 uA of light, recorded in doc/bright_light.rst |
| `make settle` | bias settling after power-up and after a DSET change, recorded in the datasheet |
| `make crossings` | each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst |
| `make extract` | both analog configurations and the row benches with the extracted core |
| `make signoff` | `signoff run signoff/sokbias.toml` |
| `make tester` | the production sequence on the transistor row at tt, DSET 0, printing the 32 bits read on TDO and the run folder (about 40 minutes) |
| `make sequencer` | the sequencer's Icarus testbench and reset test |
| `make flow` | the kit's OpenROAD flow on the sequencer, with a picture of the routed block |
| `make falsedir` | the false-direction rate of 1000 mismatched model rows at tt (`SEED=7`), recorded in the datasheet |
| `make plots` | the datasheet curves in doc/plots from the records of earlier runs (listed in the Makefile) |

`python -m sokbias.delays run.raw` prints the rise and fall delay of every
pixel from an ngspice raw file that holds the light nodes `lightN` (or
`light`), F and R of each pixel (`xrow.xpixN.f`, `xrow.xpixN.r`) and `vdd`.
The raw file is read with spicelib. Python 3.10 or newer with the packages of
`pyproject.toml` (`pip install -e '.[test]'`).

## 3 Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf schematics (xschem), the sources of every netlist |
| layout/ | Magic Tcl scripts that draw the reference and the master |
| rtl/ | the self-test sequencer sokbias_seq (SystemVerilog) |
| tb/ | its testbench, behavioural row and reset test (Icarus) |
| flow/ | the OpenROAD flow configuration, constraints and result reader of the sequencer |
| model/ | the Verilog-A delay model of the pixel |
| row/ | the 17-pixel row and its estimated wire loads (SPICE) |
| benches/ | the row, reference, tester, model and sequencer benches, benches/blocks/ with each block's shortest bench, benches/crossings/ with the crossing corners, benches/standin/ with the configuration of the stand-in runs |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sokbias/ | the delay extractor |
| scripts/ | the EXTBlock step of the layouts, the layout and datasheet plots, the false-direction run of the model |
| tests/ | the tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, open rows, crossings, bright-light and mismatch notes |
