==================
sokbias open rows
==================

1. Direction output at ss_cold, DSET 3
======================================

The specification asks for a direction pulse at every pixel for the
preferred direction at every corner and at the 1 us and 4 us settings.
After the first two attempts the row met it at every corner at DSET 0 and
at tt and ff_hot at DSET 3. At ss_cold and DSET 3 the first pixels of the
right sweep gave no pulse, because their F' had not climbed back to the
trip of its starved inverter when their light came, 24 us after every
pixel went dark. The table below records each attempt with the run that
measured it, each by ``signoff run signoff/sokbias.toml``: attempts 1 and
2 on the schematic with estimated wire loads, attempt 3 with the reference
and master extracted. The third attempt meets the row at ss_cold, DSET 3.
With the restoring stages of design note 3.9 every direction run
completes and the row is met at every corner and setting.

.. list-table::
   :header-rows: 1
   :widths: 8 40 16 16 20

   * - Attempt
     - Change
     - tt, DSET 3
     - ss_cold, DSET 3
     - ff_hot, DSET 3
   * - 1
     - First cut of the row. Photodiode load and stage units 0.5/20 um.
     - 15 of 16
     - 11 of 16
     - no value (time step)
   * - 2
     - Photodiode load and stage units 0.35/14 um at the same W/L, which
       halves the gate on the photodiode node. Fall-delay sigma at DSET 3
       rose from 3.3% to 3.7%.
     - 16 of 16
     - 14 of 16
     - 16 of 16
   * - 3
     - Retune of the delay settings and the timing margins: photodiode
       load and stages 0.25/10 um, no cmim on F', I_pl = I_ps, a wider
       pMOS (0.6/1 um) in the inverters on F' and FPN, which raises their
       trip, R node cap 5.8 by 5.8 um and R load 1/80 um. Recovery after
       all-dark is now a row of its own (at most 20 us at DSET 3).
     - 16 of 16
     - 16 of 16, recovery 9.2 us
     - 16 of 16, recovery 5.3 us

In the attempt 2 run at ss_cold, F' of pixel 0 had reached 0.65 V when its
light came, against an inverter trip near 0.7 V at 1.08 V. Three ways
remain open for the third attempt: a lower trip of the starved inverter on
F' (it is set high by the starve device on VN, which carries only a few
nanoamperes at DSET 3), a stage whose drain voltage does not raise the
mirrored dark current (about twice the photodiode dark current now), and
less gate on the photodiode node at a matching cost. The third attempt
took none of these: it removed the cmim from F' and gave the F' stage's
pMOS load the full PS current, so the same current charges less
capacitance. The 24 us wait is the bench of the architecture and was not
lengthened.

2. Rows whose runs stop
=======================

On the present master, with its substrate tap strips (design note
5.10), the CI run of 945897e stops in one row run: the direction run at
ff_hot, DSET 0 at 55.76 us (trouble reported at dset1), so its nine rows
stand in the pending list; the five other direction runs meet them, and
all six tester runs complete with every bit right. The same deck with
a 5 ns maximum step (``signoff sim benches/standin/standin.toml direction
--corner ff_hot --at dset=0 --at tmax=5n``, on commit 945897e) completes:
16 preferred and 0 null pixels, T window 548.7 ns, null lead 414.3 ns,
pulse 546.6 ns, run end 2.48 us, 16 and 0 in the dark, op_fallback 0. What follows is of the master before
the tap strips.

On the present pixel (F' load 5.4/10 um, design note 3.13) one row run
stops with "timestep too small": the tester run at ss_cold, DSET 0 at
41.91 us (``signoff sim`` of the tester bench on that pixel), so
tester_bits and op_tester stand in the pending list; the five other
tester runs meet them. The same deck with a 5 ns maximum step
(``signoff sim benches/standin/standin.toml tester --corner ss_cold --at
dset=0 --at tmax=5n``, on commit 29e576d, whose row is that of the
present pixel) completes: 16 ones and 16 zeros on TDO, no injector error,
op_fallback 0 (gmin stepping found the operating point). The direction and nominal mismatch runs at ff_hot, DSET 3 in the
table below complete on it. The rest of this section is of the pixel
before that change: two row runs of the sign-off stopped and gave no
figure, so the ten rows they fed stood in the pending list although
every run that completed met them. Design notes 4.3 and 4.4 trace the
stop to a Newton attempt that diverges when many gates flip in one step,
and to ngspice retrying the kit's OSDI devices from that diverged
iterate. On the retuned pixel with the three drawn blocks merged (CI run
of 7e0f481) the runs that stop are these:

.. list-table::
   :header-rows: 1
   :widths: 24 30 23 23

   * - Run
     - Rows
     - Sign-off (20 ns)
     - Stand-in (5 ns)
   * - direction, ff_hot, DSET 3
     - direction_preferred, direction_null, t_window, null_lead,
       pulse_width, run_end, recovery, op_direction
     - stops at 31.25 us, 5.25 us after every pixel goes dark
     - completes: 16 preferred and 0 null pulses, T window 2357.8 ns,
       null lead 290.8 ns, narrowest pulse 707.1 ns, end margin 6.08 us,
       recovery 4.99 us, op_fallback 0
   * - mismatch, nominal, ff_hot, DSET 3
     - global_step_pulses, op_mismatch
     - stops at 20.26 us, 5.26 us after the global light-off
     - completes: no DIR excursion, op_fallback 0

The 5 ns runs were made on commit c7b64d1, whose row netlist is that of
the CI run, with ``signoff sim benches/standin/standin.toml direction``
(and ``mismatch``) ``--corner ff_hot --at dset=3 --samples 0 --at
tmax=5n``. Every run of the sign-off thus has a figure at one of the two
steps. The stop moves with the circuit and does not go away. Before the
retune the tester at ss_cold, DSET 0 stopped at both 20 ns and 5 ns and
the model bench's transistor slice at ss_cold stopped at 20 ns; both
complete now. The retuned pixel before the larger glitch filter capacitor
(commit a990551) stopped mismatch sample 1 at tt, DSET 3 and the supply
run at tt, DSET 3 instead, which complete now. The rest of this section
is the record of the pixel before the retune.

The stand-in is the whole row configuration with a 5 ns maximum step in
place of 20 ns, which the benches take from the parameter tmax::

    make standin
    make steps SIGNOFF_SPEC=... STANDIN_SPECS=...   # doc/standin.rst

It runs every row bench at every corner, delay setting and sample of its
rows through benches/standin/standin.toml, the row configuration with
every time-out tripled. The 5 ns step is also the reference against which
the sign-off's 20 ns step is judged (design note 4.7). On the present
pixel the direction and mismatch benches were run whole at 5 ns
(``signoff sim benches/standin/standin.toml direction mismatch --at
tmax=5n``, on commit 1b8f302, whose row is that of the CI run of
35dc486), beside the tester run at ss_cold, DSET 0 above, and
doc/standin.rst sets those figures beside the CI run of 35dc486. No 5 ns
run stops, and every figure of the 124 runs that both steps give agrees
within 1% of its row's limit: the largest share is 1.37 ns of the 2 ns
allowed on the T window at tt, DSET 3, then 0.66 ns of 1.5 ns on the
null lead at ss_cold, DSET 3. On the merged netlist before the retune
the 5 ns step stopped mismatch sample 1 at tt, DSET 3 (20.84 us) and the
nominal mismatch run at ff_hot, DSET 0 (10.27 us), and the tester at
ss_cold, DSET 0 stopped at both steps.

For that run ``make standin10`` runs the direction and mismatch benches
whole at 5 ns and at 10 ns, and the tester at ss_cold, DSET 0 at 10 ns,
and writes doc/standin_10ns.rst with scripts/steps.py. Of the 102 row
runs in that table, every figure that both steps give agrees within 1%
of its limit, the 10 ns tester run reads 16 ones and 16 zeros, and the
10 ns step stops three runs that complete at 5 ns (design note 4.9).


3. DIR on a global light step
=============================

The row global_step_pulses (a project row, limit 0) counts DIR
excursions above VDD/2 on the two global light steps of the mismatch
bench at nominal, at every corner, DSET 0 and 3. Two circuit attempts
were made:

1. FPN16 tied to VDD, the R switch on its own restoring stage and an equal
   dummy on FPNBI, so that the two S inputs carry equal loads (design
   note 3.10). Not met: at DSET 0 pixels 1 to 15 crossed VDD/2 for 0.7 ns
   to 1.3 ns and pixel 0 for 28.6 ns to 43.2 ns at tt, ss_cold and
   ff_hot (CI run of a3cb037).
2. FP0 loaded by a copy of a neighbour's FPN input in place of the dummy
   gate, and DIR taken through a glitch filter that passes no pulse under
   about 4 ns (design note 3.10). Met: no excursion at any corner, DSET 0
   or 3 (nominal mismatch runs of commit a03d857, 20 ns step).
3. Larger glitch filter capacitor after the retune of section 4 (design
   note 3.11). The retuned pixel let two pixels' DIR cross VDD/2 for up to
   0.62 ns at ff_hot, DSET 3 (row run of commit a990551). With MGC at
   1/2 um the same run stops at 20.26 us with "timestep too small" at
   20 ns, and at 5 ns it completes with no excursion; every other corner
   and setting gives none at 20 ns.

4. Fall-delay matching, 4% stretch
==================================

The stretch limit of the fall-delay mismatch is 4% one-sigma. The pixel
before this work missed it in 2 of the 10 sign-off samples (4.106% and
4.111% at DSET 3) and in 7 of the 60 samples of ``make mc SEED=7
SAMPLES=30`` (worst 4.60% at DSET 0 and 5.16% at DSET 3). The mismatch
budget (doc/mismatch.rst, section 2) put about 90% of the variance in the
photodiode load M1 and the F stage M2. The table gives each attempt with
its runs (tt, reference, master and pixbias merged).

.. list-table::
   :header-rows: 1
   :widths: 8 36 28 28

   * - Attempt
     - Change
     - ``make mc SEED=7`` (20 ns half)
     - Rows of the row configuration
   * - 1
     - M1 and M2 0.5/20 um (10 um2), F and F' loads 1.35 times their
       pixbias diodes (2.7 um wide) for the 1 us delay (design note 3.11)
     - stopped after 6 samples at DSET 0: 1.63% to 2.55%
     - T window 189 ns and narrowest preferred pulse 187 ns at ff_hot,
       DSET 0, against 200 ns and 300 ns (direction run of the attempt)
   * - 2
     - M1 and M2 0.4/16 um (6.4 um2), loads 1.2 times their diodes
       (2.4 um wide), commit a990551; with the glitch filter capacitor of
       section 3 from commit c7b64d1
     - DSET 0: 30 of 30, mean 2.29%, worst 3.32%. DSET 3: 26 of 30 at
       20 ns and the 4 others at 5 ns, mean 2.48%, worst 3.51%. None over 4%
     - every row met at every corner (CI run below); sign-off samples
       1.39% to 3.20%

5. Direction on a dark edge
===========================

The specification asks for a pulse at every pixel in the preferred
direction and none in the null direction, and names no edge polarity. The
direction bench passes a bright bar each way, and the rows dark_preferred
(at least 16) and dark_null (0) count the pulses on its dark edge at every
corner, DSET 0 and 3. On the pixel before the change below every pixel
pulsed on the null dark edge at tt, DSET 0, because F recovered ahead of
F' and R (design note 3.13). The table gives each circuit attempt with
its runs (``signoff sim signoff/sokbias.toml direction`` at each corner
and setting, reference, master and pixbias merged, 20 ns maximum step).

.. list-table::
   :header-rows: 1
   :widths: 8 32 30 30

   * - Attempt
     - Change
     - Dark-edge rows
     - Light-on rows
   * - before
     - F' load M6 2.4/10 um, 1.2 times its diode (commit ebf2621)
     - tt, DSET 0: 16 null pulses, T rising 66.4 ns before F' recovers,
       narrowest preferred pulse 80.0 ns; other corners not run
     - tt, DSET 0: all met
   * - 1
     - F' load M6 5.4/10 um, 2.7 times its diode
     - met at every corner and setting: 16 preferred and 0 null pulses;
       T rises at least 66.4 ns after F' recovers, narrowest preferred
       pulse 297.2 ns (both ff_hot, DSET 0)
     - all met; null lead at least 201.7 ns (ss_cold, DSET 3), every run
       complete
