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
The row still stands in the pending list for another reason: the ss_cold
run at DSET 0 stops with "timestep too small" (design note 4.3).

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

Three row runs of the sign-off stop with "timestep too small" and give no
figure, so the rows they feed stand in the pending list although every
run that completes meets them. Design notes 4.3 and 4.4 trace the stop to
a Newton attempt that diverges when many kit gates flip in one step, and
to ngspice retrying the kit's OSDI devices from that diverged iterate.

The stand-in for these rows is the same deck with a 5 ns maximum step in
place of 20 ns, which the benches take from the parameter tmax::

    make standin

It runs the direction and tester benches at ss_cold, DSET 0 and the
mismatch bench at tt, DSET 3 with its five samples, through
benches/standin/standin.toml, which is the row configuration with every
time-out tripled, since a 5 ns run takes 1.5 to 2 times as long. Its figures
below come from one such run on the current row (reference and master
extracted, Gear):

.. list-table::
   :header-rows: 1
   :widths: 28 24 22 26

   * - Run
     - Rows
     - Sign-off (20 ns)
     - 5 ns maximum step
   * - direction, ss_cold, DSET 0
     - direction_preferred, direction_null, t_window, null_lead
     - stops at 25.1 us
     - 16 preferred, 0 null, null lead 348.77 ns, T window 1,543.74 ns,
       recovery 2.14 us
   * - tester, ss_cold, DSET 0
     - tester_bits
     - stops at 126.3 us, in the null sweep
     - reads 1111111111111111 0000000000000000, 0 bit errors; VBPI
       settled 17.76 us after INJ_EN
   * - mismatch, tt, DSET 3, nominal
     - (delay_4us)
     - mean fall delay 4.0636 us
     - 4.0673 us
   * - mismatch, tt, DSET 3, sample 1
     - fall_mismatch
     - fall sigma 2.21%
     - 2.2066%
   * - mismatch, tt, DSET 3, sample 2
     - fall_mismatch
     - stops at 26.92 us
     - 3.8355%
   * - mismatch, tt, DSET 3, sample 3
     - fall_mismatch
     - completes
     - stops at 5.24 us, 0.24 us after every light comes on
   * - mismatch, tt, DSET 3, sample 4
     - fall_mismatch
     - completes
     - 3.3183%
   * - mismatch, tt, DSET 3, sample 5
     - fall_mismatch
     - fall sigma 3.64%
     - stops at 26.92 us, when the R nodes recover after light-off

At 20 ns the four samples at DSET 3 that complete lie between 2.21% and
3.64%, and the five at DSET 0 between 2.10% and 3.33%. The shorter step
does not remove the stop: it completes the runs that stop at 20 ns and
stops two mismatch samples that complete at 20 ns, as the change of
integration method moved the stop from run to run (design note 4.3). Every one of the ten mismatch samples of the sign-off has a
figure at one of the two steps, and each meets the 6% limit and the 4%
stretch, the worst being sample 2 with 3.84% at 5 ns. The direction and
tester runs at ss_cold, DSET 0 complete at 5 ns and meet their rows. The
figures above come from the commands of ``make standin`` run in a working
copy while other runs shared the machine (the tester run took about 55
minutes). ``make standin`` itself, on a fresh clone with an empty HOME,
took 58.5 minutes, 46 of them for the tester run, and repeated every
figure of the table; it ends with an error, because samples 3 and 5 stop.
The rows stay in the pending list, because the sign-off's own runs still
stop.
