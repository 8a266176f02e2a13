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
     - Row fall_mismatch; row model_fall_agreement once the model exists
       (pending).
   * - R5
     - Test mode never ran on transistors, and waits sized for DSET 0 let
       spurious S pulses set capture bits.
     - serious
     - A tester bench with the sequencer in Icarus through d_cosim on the
       transistor row, with 32-cycle waits.
     - Row tester_bits (pending: sequencer and tester bench not built).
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
     - Rows direction_* run with INJ_EN low; tester_bits (pending).
   * - R10
     - Pixel 16 with FPN floating, and a capture bit both clocked by DIR
       and cleared on TCLK.
     - minor
     - FPN of pixel 16 is tied to its own FP. The capture flops are
       clocked by DIR with an asynchronous clear.
     - Every whole-row bench; the sequencer rows (pending).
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
