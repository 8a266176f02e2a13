===========================
sokbias design review table
===========================

1. Findings on the plan
=======================

The plan of the row was reviewed against the specification before design
work, by working concrete cases through it by hand, without simulation. A
second read of the plan and the specification added R11 and R12. The table
below keeps each finding with its failing case, its severity, the fix and
the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Null direction at the 4 us setting, 100 nA light, edge moving left.
       With equal mirror ratios F' led F only by the difference of the load
       currents (about 15 ns), which the extra XOR input on F' and the lower
       trip of the XOR input use up, so every pixel gave a short null pulse.
     - serious
     - The F' stage has twice the mirror ratio of the F stage, F and F'
       carry equal gate loads, and pixel 0 has a dummy gate on FP.
     - Rows direction_null at DSET 0 and 3 at every corner; the direction
       bench prints null_lead_ns; ``make bright`` runs the bench at 1 uA of
       light, recorded in the bright-light note.
   * - R2
     - Any corner, dark to lit. Nothing drove the R stage, so T was NOT F
       and no rise delay existed while the direction rows still passed.
     - serious
     - The inverted F' drives the gate of the R stage pMOS.
     - The delay extractor reports a rise delay for every pixel of the
       mismatch run and fails on a record in which R never switches
       (test_r_that_never_switches_fails).
   * - R3
     - Start-up bench. Judged against its own final value a dead reference
       settles at t = 0, a ramp that stops at 1.08 V has no reliable
       crossing, and a reference that settles before the crossing gave a
       negative figure.
     - serious
     - t0 comes from the programmed ramp, the band is taken around an
       operating point at the held supply found with .nodeset on the on
       state, the figure is floored at 0, and a run that ends outside the
       band reports its length.
     - Rows startup_ramp_1us and startup_ramp_10ms, and the planted fault
       that disables the start-up device.
   * - R4
     - Mismatch bench, light off. The delay equation left out the decaying
       photodiode current and the mirrored dark current, so fall delays
       come out 20% to 30% longer than C dV / I.
     - serious
     - The delay equation of the architecture carries t_off, Q_PD and the
       dark current, and the photodiode load and F stage are sized for
       matching.
     - Row fall_mismatch; row model_fall_agreement (the model bench
       carries the photodiode node with its gate load and dark current).
       The planted fault tests/faults/pixel_f_ratio.patch (F stage drawn
       twice as wide) is caught by delay_1us and moves k_F of the model
       from 1.0 to 1.55.
   * - R5
     - Test mode never ran on transistors, and waits sized for DSET 0 let
       spurious S pulses set capture bits.
     - serious
     - A tester bench with the sequencer in Icarus through d_cosim on the
       transistor row, with 32-cycle waits.
     - Row tester_bits, at every corner at DSET 0 and 3 (tester bench,
       benches/tester.sp).
   * - R6
     - Supply during a sweep at DSET 3. Kit gates driven by microsecond
       edges draw 2.5 to 3.4 uA each while they cross.
     - minor
     - Starved long-channel inverters on F, F' and R, and the supply bench
       takes the worst of settled dark, settled lit and a sweep.
     - Row supply_current; the supply bench prints all three figures.
   * - R7
     - Mismatch budget set at DSET 0 only, where gm/Id is lowest.
     - minor
     - Budget at DSET 3 with the width term, pair devices 2 um wide or
       more.
     - Rows fall_mismatch and fall_mismatch_stretch at DSET 0 and 3.
   * - R8
     - Test pin with 5 mismatch samples. An uncascoded copy sized like a
       leg has 1.6% sigma and sees 0.6 V of drain swing.
     - minor
     - IOUT and the test mirror are one matched, cascoded pair.
     - Row testpin_copy.
   * - R9
     - Test mode. Injectors switching on a gate line shared with the NL
       legs shifted every R delay.
     - minor
     - The injectors have their own gate line VBPI, enabled only by INJ_EN.
     - Rows ``direction_*`` run with INJ_EN low; tester_bits. The tester run
       at tt shows VBPI moving by at most 0.34 mV during a sweep.
   * - R10
     - Pixel 16 with FPN floating, and a capture bit both clocked by DIR
       and cleared on TCLK.
     - minor
     - FPN of pixel 16 is tied to its own FP. The capture flops are
       clocked by DIR with an asynchronous clear from a TCLK register,
       held for the edge before the first injector and released at the
       edge that lights pixel 0. The first DIR pulse can come only after
       pixel 1 lights one edge later and the pixel delay has passed.
     - Every whole-row bench; rows sequencer_bench and sequencer_reset
       (the testbench checks the clear at every edge); tester_bits; the
       planted fault tests/faults/seq_early_shift.patch.
   * - R11
     - Start-up bench, 1 us ramp, a reference that overshoots, enters the
       1% band, leaves it and returns at t0 + 35 us. A figure built on the
       last exit from the band reports 2.1 us, and a slow monotonic start
       with no exit gives no figure at all.
     - serious
     - The figure is the last entry into the band after which the current
       stays inside it to the end of the run, minus t0, floored at 0. A run
       that ends outside the band reports its length after t0, so the row
       fails. Each run lasts at least t0 + 119 us. The measurement is the
       settle module of the delay package, run as the bench's post step.
     - Rows startup_ramp_1us and startup_ramp_10ms; the settle tests on
       this case, the 10 ms case that returns 60 us after t0, a slow entry
       with no exit, and a run that never enters the band.
   * - R12
     - Tester at DSET 3 with TCLK at 1 MHz. An injector leg scaled with
       DSET gives 25 nA, so F falls only after 1.7 us while the next pixel
       lights after 1 us and no DIR pulse appears.
     - serious
     - The injector current is 100 nA at every DSET. The master makes VBPI
       from a second bank of four units switched with the same decode as
       the input bank, so the DSET scaling cancels.
     - The project's row injector_current on the master block bench at
       DSET 0 and 3; row tester_bits (pending).

2. Review of the first cut's changes
====================================

A review of the first cut, with a whole ``signoff run`` on a clean clone,
found the cases R13 to R24. Each was fixed at its cause, with no limit
eased. Unless the last column names the schematic, the figures are from the
row benches with the reference and master extracted from their layouts
(build/layout) and the pixel, pixbias, injector and test mirror on the
schematic, in the run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R13
     - The row bench started every run at TRIM 0000 and DSET 0 and stepped
       the pins 1 ns later, so the master's gate lines were still settling
       through nanoamperes when the light came at 5 us.
     - serious
     - Every control pin holds its level from t = 0 (a low pin at 1 mV
       behind 1 kOhm), so the operating point is the settled bias and the
       light starts 5 us later. The settling bench measures the bias after
       power-up and after a DSET change on the 51 pixbias diode nodes.
     - Every row bench (benches/row_bench.spice); ``make settle``, whose
       figures are in the datasheet.
   * - R14
     - Mean fall delay 1.89 us at DSET 0 and 6.45 us at DSET 3; equal
       input units cannot give a delay ratio of 4 when the fall has a
       fixed part.
     - serious
     - The photodiode load and the stages were made smaller
       (0.25/10 um) and the input units weighted: unit 0 has 30 fingers,
       units 1 to 3 have 33 1/3 each, so I_ps is 1 uA / (30 + 33.3 DSET).
       The mean fall delay at tt is 1.03, 2.07, 3.08 and 4.06 us for DSET
       0 to 3 (``make delays``, reference and master extracted); the
       datasheet prints the rise delay of each setting.
     - The project's rows delay_1us and delay_4us at tt.
   * - R15
     - With I_ps near 65 to 70 nA, R's inverter switched before F's on
       light-on at ss_cold, so T and every preferred pulse vanished.
     - serious
     - I_ps is 33 nA at DSET 0, below the 100 nA of light with the F
       stage at a mirror ratio of 1. The R node cap is 5.8 by 5.8 um and
       the R load 1/80 um, which hold R well behind F at ff_hot.
     - The project's row t_window (at least 200 ns at every corner, DSET
       0 and 3); row null_lead (at least 150 ns).
   * - R16
     - F' regained its inverter trip only 5.4 us after light-off at DSET
       0 and not within 15 us at DSET 3; at ss_cold, DSET 3 pixels 0 and 1
       missed their preferred pulse.
     - serious
     - F' carries no cmim and its pMOS load carries I_pl = I_ps, so F'
       climbs back with the same current into less capacitance. The third
       attempt on direction_preferred is in the open rows note.
     - The project's row recovery (at most 20 us at DSET 3, every corner);
       row direction_preferred at ss_cold, DSET 3.
   * - R17
     - Three of four direction runs with other stimuli and three of six
       ``make bright`` runs stopped with "timestep too small".
     - serious
     - Not met. Cause: a kit XOR or AND gate of a pixel flips inside one
       step while one input crawls out of a starved inverter and its other
       nodes are held only by nanoamperes; the kit's MOS model has no
       voltage limiting, so the Newton iterates run away to NaN and the
       step collapses. Restoring inverters before the kit gates cured the
       stops at tt but broke the operating point elsewhere and were taken
       out; Gear integration moved the stops to other runs. Both runs
       that still stop do so when many pixels switch at once, and the
       stop is lost in the first Newton attempt, because ngspice retries
       the kit's OSDI devices from the diverged iterate (design note
       4.4). With a 5 ns maximum step (``make standin``) the three row
       runs of the sign-off that stop complete and meet their rows, but
       two other mismatch samples stop, so the step moves the stop and
       does not remove it. Three of the 27 row runs of the sign-off still
       stop, and their rows stand in signoff/pending. Design notes 4.3,
       4.4 and 4.5 and the open-rows note, section 2.
     - The whole sign-off run; ``make bright`` (bright-light note).
   * - R18
     - ``make test`` on a fresh clone stopped with "No module named
       pytest".
     - serious
     - ``make typ`` and ``make test`` make a virtual environment under
       build/venv with the package and its test extras when it is absent.
     - .ci/run calls ``make test`` with an empty HOME.
   * - R19
     - ``cells/*.sch`` were written by a script and the master's 17 leg sets
       filled 1,200 lines.
     - minor
     - The writer, its three scripts and ``make schematics`` are gone; the
       schematics are the sources, and the master draws one leg of each
       kind as xschem vector instances on buses PS[0:16], PL[0:16] and
       NL[0:16].
     - ``make all`` netlists every schematic; LVS of the master's
       configuration compares the drawn master with it.
   * - R20
     - The trim search carried its own master instance and a stand-in
       diode.
     - minor
     - The trim bench lists both blocks in its cell list and
       benches/trim.py runs the shared fixture of the reference into the
       master input.
     - Row iref_trimmed.
   * - R21
     - The worst of 5 fall sigmas was 3.69% at DSET 3 against the 4%
       stretch, before layout.
     - minor
     - ``make mc SEED=7 SAMPLES=30`` at DSET 0 and 3 with the blocks
       extracted: mean 3.16% and worst 4.16% at DSET 0 (27 samples),
       mean 3.49% and worst 4.60% at DSET 3 (23 samples); ten runs
       stopped. The same run with the blocks on their schematics
       (``SCHEMATIC=1``), made after the drawing: mean 3.18% and worst
       3.93% at DSET 0 (29 samples), mean 3.60% and worst 4.52% at DSET 3
       (24 samples); seven runs stopped.
     - The mismatch note (doc/mismatch.rst).
   * - R22
     - Thirty 3.6 um rppd units read about 8% above one 107 um piece.
     - minor
     - The schematic draws the same 3.6 um segments in series as the
       layout (28 fixed, 8, 4, 2 and 1 for the trim bits) and the trim is
       re-centred: code 1000 gives 0.996 uA at tt.
     - Row iref_trimmed; LVS of the reference's configuration.
   * - R23
     - Extraction and random mismatch cannot tell a centred array from a
       one-sided one.
     - minor
     - Each layout script writes the centroid of every matched group and
       the dummies at each array end to build/layout/NAME.centroids.
     - tests/test_layout.py, with planted arrangement faults in
       tests/cases/layout_faults.centroids.
   * - R24
     - A fresh ``make typ`` took 6m39s for 75 us of row at tt.
     - minor
     - Not met. The transient spends its time in Newton iterations of
       about 11 ms each (about 1,300 PSP devices), about 27,000 of them at
       DSET 0, and looser step limits let the step pass over logic edges:
       the null lead moved by about 9 ns and the mismatch rise delay by
       17 ns. Gear at reltol 1e-3 halves the iterations but moves the null
       lead by up to 9.5 ns and the T window by 16.5 ns. The model
       evaluation takes 87% of the time and each pixel event about 1,000
       iterations. Counted step by step, a pixel event takes about 80
       steps of about five iterations, and its rejected steps fail the
       truncation-error test, not Newton. A looser truncation-error test
       (trtol 20) cut a direction run from about 17 to about 10 minutes
       but moved the T window by 2.14 ns at tt, DSET 0 and stopped the
       nominal mismatch run at DSET 0, so it was not taken. Design notes
       4.2, 4.4 and 4.5.
     - Not covered; the run time of ``make typ`` is in the README.

3. Review of the drawn row
==========================

A review of the drawn row, with a whole ``signoff run`` on a clean clone
and the waveforms of its mismatch runs, found the cases R25 to R38, and a
read of the datasheet against its benches found R39; R40 came from a
dark-edge run of the direction bench. R32 and R35 concern
the run time. Unless the last column names another run, the figures are from the row benches in the
sign-off run named in the README's results table, with the reference and
master extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R25
     - FB, FPB, RB and FPNB fell only through the 0.15/15 um foot on VN,
       about 3 nA at ss_cold, DSET 3, into kit-gate and switch inputs. The
       kit gates drew 1.19 uA per pixel over a sweep at ff, 1.32 V, 70 C,
       worst-case passives, DSET 3.
     - serious
     - Each starved inverter drives a restoring stage of two plain
       inverters, and the logic and the R switch see only restored
       edges. The pixel bench at the four crossing corners gives every
       restored edge from 20% to 80% of VDD within 9.7 ns and a sweep
       current of 35 to 240 nA per pixel (design note 3.9).
     - ``make crossings`` (pixel bench, edge_ns and idd_sweep_na); rows
       t_window, null_lead and recovery.
   * - R26
     - The fall delay was measured only at F, while the logic uses the
       restored edge of F.
     - serious
     - The mismatch bench also takes the fall delay at FBR, the restored
       edge of F (sokbias.delays --restored).
     - Row fall_mismatch_logic; tests of the delay extractor
       (tests/test_delays.py).
   * - R27
     - The tester at ff_hot, DSET 3 reached its operating point only
       through ngspice's transient fallback, and with restoring stages
       four of five mismatch samples at tt, DSET 3 lost it.
     - serious
     - Every row bench includes benches/row_nodeset.spice, the dark state
       written by scripts/nodeset.py: logic nodes at their rails, bias
       lines and the labelled nodes of the master near their values at
       tt for the delay setting. Each row bench reads its own log
       (sokbias.oplog) and prints op_fallback (design note 4.6).
     - Rows op_direction, op_mismatch, op_mismatch_samples, op_flicker,
       op_supply and op_tester; tests/test_oplog.py.
   * - R28
     - Pixel 16's FPN on its own FP16 loaded FP16 with three inverter
       inputs, and DIR15 pulsed for 150 ns to 411 ns on every global
       light-off.
     - serious
     - FPN16 is tied to VDD, so pixel 15 glitched for about 1 ns like
       pixels 1 to 14; those glitches are removed under R34.
     - Row global_step_pulses; design note 3.10.
   * - R29
     - The supply bench missed the light-off edges and DSET 3.
     - serious
     - A bright bar four pixels wide crosses the row before the row is
       lit, and the bench runs at DSET 0 and 3.
     - Row supply_current at DSET 0 and 3.
   * - R30
     - The centroid test allowed one pitch in the 3 by 3 core, and the
       CORE and PMOS dummy counts were typed constants.
     - minor
     - Arrays of single units are marked ``units`` and held to half a
       pitch, and both layout scripts count the dummies they place.
     - tests/test_layout.py, with the side-cell case in
       tests/cases/layout_faults.centroids.
   * - R31
     - inj_errors of the tester bench was printed and not judged.
     - minor
     - A wrong injector level makes bit_errors 32.
     - Row tester_bits.
   * - R32
     - CI took 69.7 minutes on 8 cores and its runs added up to about 400
       core-minutes, half of them the six tester runs; ``make typ`` took
       16 minutes.
     - serious
     - The drawn blocks enter every configuration through Magic's
       extraction with parallel fingers merged and dummies left out
       (scripts/merge.py, given to the sign-off as its extracted
       netlist); the tester's clock pin lost the pad capacitance whose
       tail held the step short on every edge; the mismatch spans and the
       supply bench's dark lead were cut to what their figures need
       (design note 4.8). No step or tolerance was changed. The order of
       the runs is the sign-off's own, with the tester runs starting
       about 6 minutes in; the configuration has no key to change it.
       CI then took 28.1 minutes and the row's runs 197.1 core-minutes
       (187.8 in an earlier CI run of the same runs); ``make typ`` took
       8.7 minutes on a fresh clone, over its aim of 3. A later CI run of
       the same runs with the same figures, on a day when the machine ran
       the same decks about 19% slower, took 31.4 minutes and 220.0
       core-minutes, over the budget and the aim (design note 4.10), so
       this finding is not closed. The direction bench's bright bars
       (R40) raised its six runs from 60.1 to 89.7 core-minutes, and the
       CI run of 35dc486 took 35.7 minutes and 234.1 core-minutes, and
       that of 32e8918, the same sources three hours later, 43.5 minutes
       and 287.2 core-minutes.
     - The CI run named in the README, with the CPU time of each bench;
       tests/test_merge.py; the block sign-offs match the merged netlists
       with the schematics and Magic's capacitance.
   * - R33
     - A full-strength snap would move the light-on trip to about 0.5 V.
     - serious
     - The restoring stages have no snap. Their trips lie within 63 mV of
       the starved stage's own trip on both edges (pixel bench, four
       crossing corners), the direction bench prints the narrowest
       preferred pulse and the time from the slowest restored R edge to
       the end of the run.
     - Rows pulse_width and run_end; ``make crossings`` (trip_mv).
   * - R34
     - Every pixel gave a 20 to 40 ns DIR pulse on a global light-off at
       DSET 0 at nominal.
     - serious
     - FPBR and FPNBR carry equal loads (the R switch has its own stage
       and FPNBI an equal dummy). The skew that was left made two faults,
       each fixed at its cause (design note 3.10): pixel 0's 29 to 43 ns
       pulse came from the row's dummy gate on FP0, whose drain does not
       swing, and FP0 now carries a copy of a neighbour's FPN input; the
       1 ns glitches are the XOR's when both S inputs flip at once, and
       DIR now leaves the pixel through a filter that passes no pulse
       under about 4 ns and keeps a 300 ns pulse within 2 ns.
     - Row global_step_pulses: 0 at every corner, DSET 0 and 3.
   * - R35
     - The levers named for the run budget added up to about 210 to 225
       core-minutes against 200.
     - serious
     - Each lever was measured before it was taken (design note 4.8):
       the merge cut a direction run from 9.9 to 7.9 minutes with the
       same figures within 0.3 ns, the clock pin's pad 18% of a tester
       run; a tester copy with trtol 20 stopped, so no truncation-error
       setting was loosened. A digital TCLK saved 9.6% of a tester run
       with a co-simulation warning, trtol 10 and 12 under 3% of a
       direction run, and reltol 3e-4 saved 16% but moved the null lead
       by 5.3 ns; none was taken (design note 4.10). KLU saved 11.5% of
       a direction run but stopped three row runs in CI (design note
       4.11); not taken.
     - The CI run named in the README.
   * - R36
     - A power-up ramp in every run would add about 50 core-minutes and a
       global settling event.
     - minor
     - No run ramps its supply except the start-up and settling benches.
       The operating point comes from the nodeset of R27.
     - Rows op_*.
   * - R37
     - The foot's slow fall set about 0.7 us of the 4.55 us fall delay at
       ss_cold, DSET 3.
     - minor
     - The foot is four times stronger (0.6/15 um). The fall sigma at the
       restored edge is held by its own row.
     - Row fall_mismatch_logic.
   * - R38
     - One row transient in ten stopped, in every circuit tried.
     - serious
     - The rows whose runs stop stand in the pending list with reasons
       that start with 'tool:' and name each stopped run. ``make
       standin`` runs every row bench of the row configuration and the
       model bench at the 5 ns reference step, and doc/standin.rst
       (written by scripts/steps.py) sets each of its figures beside the
       sign-off's, against 1% of the row's limit (design note 4.7). On
       the merged netlist (design note 4.8) the sign-off stops the tester
       at ss_cold, DSET 0 and the model bench's slice at ss_cold; the
       model completes at 5 ns, the tester stops there too and completes
       at 10 ns; ``make standin10`` judged the 10 ns step against the
       5 ns reference on the direction and mismatch benches, and every
       figure that both give agrees within 1% of its limit
       (doc/standin_10ns.rst, design note 4.9). That run still stops at
       both the sign-off's step and the stand-in's, a failed check that
       the record keeps. ``make robust`` and ``make bright`` run at 20 ns
       and repeat at 5 ns each group in which a run stopped; ``make mc``
       runs both steps. ``make mc SEED=7 SAMPLES=30``, ``make robust``
       and ``make bright`` ran on the present pixel with the merged
       blocks: every run has a figure at one step, none stops at both.
     - The open-rows note, section 2; doc/robust.rst,
       doc/bright_light.rst, doc/mismatch.rst.
   * - R39
     - The datasheet gave the start-up bench's figure as the row's, left
       RST_N's state outside test mode unsaid, and did not name the
       false-direction stimulus.
     - minor
     - The conditions are named; RST_N must be low or pulsed low.
     - Datasheet, sections 4, 6, 7 and 9.
   * - R40
     - A dark edge crossing the row: F recovered before F' and R, so every
       pixel pulsed in the null direction at tt, DSET 0.
     - serious
     - F' load 2.7 times its diode, so F' and R recover first (design
       note 3.13).
     - Rows dark_preferred and dark_null.
