// ------------------------------------------------------------------------------
// sokbias_pixel.va   delay model of one motion pixel
// ------------------------------------------------------------------------------
// Every node is a capacitance to ground, charged by its load and discharged
// by its stage. The light current enters PD from the deck. Integrated from
// light-off, the F equation gives
//     tau_F = t_off + (C_F dV + Q_PD) / (I_ps - k_F I_dark)
// where t_off passes while k_f * i_diode exceeds i_load_f, and Q_PD is the
// charge that k_f * i_diode still removes after that. The nMOS law is EKV
// with forward and reverse parts, so a stage leaves saturation smoothly when
// its drain nears ground.

`include "constants.vams"
`include "disciplines.vams"

module sokbias_pixel_delay(PD, F, FP, R);
    inout PD, F, FP, R;
    electrical PD, F, FP, R;
    electrical FPB;

    // supply
    parameter real vdd          = 1.2     from (0:inf);

    // leg currents from the bias
    parameter real i_ps         = 33n     from (0:inf);
    parameter real i_pl         = 33n     from (0:inf);
    parameter real i_n          = 20n     from (0:inf);

    // bench photodiode
    parameter real c_pd         = 50f     from [0:inf);
    parameter real i_dark       = 0.5n    from [0:inf);

    // gate load on PD, a logistic step from depletion to inversion
    parameter real c_gate_low   = 10f     from [0:inf);
    parameter real c_gate_high  = 40f     from [0:inf);
    parameter real v_gate_mid   = 0.4;
    parameter real v_gate_width = 0.05    from (0:inf);

    // photodiode load, EKV law of the nMOS diode
    parameter real i_spec       = 10n     from (0:inf);
    parameter real v_t0         = 0.4;
    parameter real n_slope      = 1.3     from (0:inf);

    // mirror ratios of the stages, and DIBL as a gate shift per volt of
    // drain above the diode's own drain
    parameter real k_f          = 1       from (0:inf);
    parameter real k_fp         = 2       from (0:inf);
    parameter real sigma_dibl   = 0.01    from [0:1);

    // pMOS loads, each matched to its pixbias diode at v_sg of that diode
    parameter real v_sg_ps      = 0.5     from (0:inf);
    parameter real v_sg_pl      = 0.5     from (0:inf);
    parameter real v_early_ps   = 20      from (0:inf);
    parameter real v_early_pl   = 20      from (0:inf);

    // R load, matched to the NL diode at v_gs_n
    parameter real v_gs_n       = 0.4     from (0:inf);
    parameter real v_early_r    = 20      from (0:inf);

    // node capacitances
    parameter real c_f          = 50f     from (0:inf);
    parameter real c_fp         = 30f     from (0:inf);
    parameter real c_r          = 60f     from (0:inf);

    // inverter on F' and the R switch it drives
    parameter real v_trip_fp    = 0.6     from (0:inf);
    parameter real v_swing_inv  = 0.02    from (0:inf);
    parameter real g_switch     = 1u      from (0:inf);
    parameter real v_th_switch  = 0.4     from (0:inf);
    parameter real v_swing_sw   = 0.03    from (0:inf);

    real u_t, v_pd, v_f, v_fp, v_r, v_fpb, q_gate;
    real s_f, s_fp, s_r;
    real q_forward, q_reverse_pd, v_drive_f, v_drive_fp;
    real i_diode, i_stage_f, i_stage_fp;
    real i_load_f, i_load_fp, i_load_r, i_switch;

    // EKV interpolation of one channel end, ln(1 + e^v) taken as v beyond
    // v = 40 to keep exp in range
    analog function real ekv;
        input v;
        real v;
        begin
            if (v > 40)
                ekv = v * v;
            else
                ekv = pow(ln(1 + exp(v)), 2);
        end
    endfunction

    analog begin
        u_t  = $vt;
        v_pd = V(PD);
        v_f  = V(F);
        v_fp = V(FP);
        v_r  = V(R);

        // drain voltages of the channel-length terms, held to the rails so
        // that a Newton step outside them cannot turn a current round
        s_f  = min(max(v_f, 0), vdd);
        s_fp = min(max(v_fp, 0), vdd);
        s_r  = min(max(v_r, 0), vdd);

        // photodiode load, gate and drain on PD
        q_forward    = ekv((v_pd - v_t0) / (2 * n_slope * u_t));
        q_reverse_pd = ekv((v_pd - v_t0 - n_slope * v_pd) / (2 * n_slope * u_t));
        i_diode      = i_spec * (q_forward - q_reverse_pd);

        // Stages mirror the diode. The drain sets the reverse part, and DIBL
        // raises the gate only once the drain is above the diode's own drain.
        v_drive_f  = v_pd + sigma_dibl * u_t * ln(1 + limexp((s_f  - v_pd) / u_t));
        v_drive_fp = v_pd + sigma_dibl * u_t * ln(1 + limexp((s_fp - v_pd) / u_t));
        i_stage_f  = k_f  * i_spec * (ekv((v_drive_f - v_t0) / (2 * n_slope * u_t))
                                    - ekv((v_drive_f - v_t0 - n_slope * v_f) / (2 * n_slope * u_t)));
        i_stage_fp = k_fp * i_spec * (ekv((v_drive_fp - v_t0) / (2 * n_slope * u_t))
                                    - ekv((v_drive_fp - v_t0 - n_slope * v_fp) / (2 * n_slope * u_t)));

        // pMOS loads in weak inversion
        i_load_f  = i_ps * (1 - limexp(-(vdd - v_f)  / u_t)) * (1 + (vdd - s_f  - v_sg_ps) / v_early_ps);
        i_load_fp = i_pl * (1 - limexp(-(vdd - v_fp) / u_t)) * (1 + (vdd - s_fp - v_sg_pl) / v_early_pl);

        // R load and the switch that F' turns on through its inverter
        i_load_r = i_n * (1 - limexp(-v_r / u_t)) * (1 + (s_r - v_gs_n) / v_early_r);
        V(FPB)  <+ vdd / (1 + limexp((v_fp - v_trip_fp) / v_swing_inv));
        v_fpb    = V(FPB);
        i_switch = g_switch * (vdd - v_r) / (1 + limexp((v_fpb - (vdd - v_th_switch)) / v_swing_sw));

        // gate charge on PD
        q_gate = c_gate_low * v_pd
                 + (c_gate_high - c_gate_low) * v_gate_width * ln(1 + limexp((v_pd - v_gate_mid) / v_gate_width));

        // charge balance of every node
        I(PD) <+ ddt(c_pd * v_pd + q_gate) + i_diode - i_dark;
        I(F)  <+ ddt(c_f  * v_f)  + i_stage_f  - i_load_f;
        I(FP) <+ ddt(c_fp * v_fp) + i_stage_fp - i_load_fp;
        I(R)  <+ ddt(c_r  * v_r)  + i_load_r   - i_switch;
    end
endmodule
