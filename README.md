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
 +------------+           |  x17       |<-- INJ0..16, INJ_EN (self-test sequencer, not built yet)
                          +------------+
```

## 1 Results

No block is drawn yet, so every figure is from the schematic with
estimated wire loads, and nothing is extracted. The table below gives each
row of the specification with its worst figure over the corners, delay settings and mismatch samples that the row names.
Every figure comes from `signoff run signoff/sokbias.toml` on the schematic,
through the bench named in the run column.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| fall_mismatch | at most 6 % | 3.69 % | tt, DSET 3, sample 1 | mismatch, 5 samples at DSET 0 and 3 | met |
| fall_mismatch_stretch | at most 4 % | 3.69 % | tt, DSET 3, sample 1 | mismatch | met (stretch) |
| iref_trimmed | at most 5 % | 2.40 % | ss_cold, 27 C, 1.08 V | trim | met |
| iref_line | at most 3 % | 1.43 % | ss_cold | line | met |
| startup_ramp_1us | at most 20 us | 2.36 us | tt | startup | met |
| startup_ramp_10ms | at most 20 us | 0 us | every corner | startup | met |
| testpin_copy | at most 2 % | 1.45 % | ss_cold, sample 4 | testpin, 5 samples | met |
| direction_typ | 0 errors | 0 | tt, DSET 0 | direction | met |
| direction_preferred | at least 16 | 14 | ss_cold, DSET 3 | direction | **open**, 16 at the other five |
| direction_null | 0 | 0 | every corner, DSET 0 and 3 | direction | met |
| flicker_null | 0 | 0 | tt, DSET 0 and 3 | flicker | met (stretch) |
| supply_current | at most 12 uA | 7.29 uA | tt, DSET 0, sweep | supply | met |
| injector_current (project row) | 90 to 110 nA | 99.5 to 100.3 nA | tt, DSET 0 and 3 | master | met |
| tester_bits | 0 | | | | not built |
| model_fall_agreement | at most 10 % | | | | not built |
| sequencer_bench, sequencer_reset | 0 | | | | not built |
| flow_route, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | | | | not built |

The smallest lead of S falling over T rising in the null sweep
(null_lead_ns) is 193 ns, at tt and DSET 3. The planted start-up fault
(tests/faults/no_startup.patch) is caught: with the start-up kick disabled
the 1 us ramp figure fails at ss_cold. At tt and ff_hot the reference still
starts through leakage. The whole run takes about 15 minutes on 8 cores.
The open items, with their reasons, are in `signoff/pending`, and the
attempts on the open direction row in doc/open_rows.rst.

## 2 Set-up and runs

The project needs the sign-off command `signoff`, ngspice 45, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`, all present on the project's machines.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in `signoff/pending`, which lists every row
and part of the specification not met or not built yet.

    make typ      # the whole row at typical, prints the direction pulses of all 16 pixels
    make test     # tests of the delay extractor

`.ci/run` installs what it uses, netlists every cell, runs `signoff run` on
each configuration in `signoff/` and prints its verdict and the pending list,
then runs `make test`.

The other targets are these.

| target | what it runs |
|---|---|
| `make corners` | every row bench at tt, ss_cold and ff_hot, without mismatch |
| `make mc SEED=7` | the mismatch and test pin benches with 5 samples of another draw |
| `make bright` | the direction bench at 1 uA of light, recorded in doc/bright_light.rst |
| `make schematics` | rewrites cells/*.sch from the scripts in scripts/ |
| `make extract` | fails with its reason: no block is drawn yet |
| `make tester` | fails with its reason: the sequencer is not built yet |

`python -m sokbias.delays run.raw` prints the rise and fall delay of every
pixel from an ngspice raw file that holds the light nodes `lightN` (or
`light`), F and R of each pixel (`xrow.xpixN.f`, `xrow.xpixN.r`) and `vdd`.
The raw file is read with spicelib. Python 3.10 or newer with the packages of
`pyproject.toml` (`pip install -e '.[test]'`).

## 3 Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf schematics (xschem), written by scripts/*_cells.py |
| row/ | the 17-pixel row and its estimated wire loads (SPICE) |
| benches/ | the row and reference benches, and benches/blocks/ with each block's shortest bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sokbias/ | the delay extractor |
| tests/ | its tests, their decks in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table and design notes |
