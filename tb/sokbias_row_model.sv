// -----------------------------------------------------------------------------
// sokbias_row_model.sv   behavioural pixel row for the sequencer benches
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sokbias_row_model (
    input  logic        INJ_EN,
    input  logic [16:0] INJ,
    output logic [15:0] DIR
);

    // row settings, changed by the testbench between runs
    real delay_ns     = 1000.0;
    real skew_ns      = 0.0;
    real pulse_ns     = 100.0;
    real off_pulse_ns = -1.0;
    int  dead_pixel   = -1;
    int  null_pixel   = -1;

    logic [16:0] lit;

    assign lit = INJ_EN ? INJ : '0;

    // Pixel k pulses delay_ns + k * skew_ns after its right neighbour lights
    // while it is lit already. A nonzero skew moves the pulses across the
    // TCLK period. With off_pulse_ns set, every pixel also gives one late
    // pulse after its light goes off, like the spurious S pulses of the
    // transistor row.
    for (genvar k = 0; k < 16; k++) begin : pixel
        logic pulse = 1'b0;

        assign DIR[k] = pulse;

        task automatic fire(input real after_ns);
            fork
                begin
                    #(after_ns) pulse = 1'b1;
                    #(pulse_ns) pulse = 1'b0;
                end
            join_none
        endtask

        // preferred order
        always @(posedge lit[k + 1])
            if (lit[k] === 1'b1 && k != dead_pixel)
                fire(delay_ns + k * skew_ns);

        // null order, faulty pixel only
        always @(posedge lit[k])
            if (lit[k + 1] === 1'b1 && k == null_pixel)
                fire(delay_ns + k * skew_ns);

        // light off
        always @(negedge lit[k])
            if (off_pulse_ns >= 0.0)
                fire(off_pulse_ns);
    end

endmodule
