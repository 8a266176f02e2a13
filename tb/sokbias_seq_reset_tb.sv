// -----------------------------------------------------------------------------
// sokbias_seq_reset_tb.sv   unknown outputs of the sequencer after reset
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sokbias_seq_reset_tb;

    localparam real PERIOD_NS       = 1000.0;
    localparam int  RESET_CYCLES    = 3;
    localparam int  DISABLED_CYCLES = 20;
    localparam int  PARTIAL_CYCLES  = 60;
    localparam int  ENABLED_CYCLES  = 170;
    localparam int  EDGES           = 2 * (2 * RESET_CYCLES + 2 * DISABLED_CYCLES
                                           + PARTIAL_CYCLES + ENABLED_CYCLES);

    logic        TCLK    = 1'b0;
    logic        RST_N   = 1'b0;
    logic        TEST_EN = 1'b0;
    logic [15:0] DIR;
    logic        INJ_EN;
    logic [16:0] INJ;
    logic        TDO;

    logic        checking = 1'b0;
    int          checked_edges = 0;
    int          unknown_bits = 0;

    sokbias_seq dut (
        .TCLK    (TCLK),
        .RST_N   (RST_N),
        .TEST_EN (TEST_EN),
        .DIR     (DIR),
        .INJ_EN  (INJ_EN),
        .INJ     (INJ),
        .TDO     (TDO)
    );

    sokbias_row_model row (
        .INJ_EN (INJ_EN),
        .INJ    (INJ),
        .DIR    (DIR)
    );

    always #(PERIOD_NS / 2.0) TCLK = ~TCLK;

    logic [18:0] outputs;

    assign outputs = {INJ_EN, INJ, TDO};

    // Both TCLK edges are checked 1 ns late, after the flops have settled.
    always @(TCLK)
        if (checking) begin
            #1;
            checked_edges++;
            for (int i = 0; i < 19; i++)
                if ($isunknown(outputs[i])) begin
                    if (unknown_bits < 8)
                        $display("  unknown output bit %0d at %0t ns", i, $time);
                    unknown_bits++;
                end
        end

    initial begin
        // RST_N low from power-up with TCLK running, so no flop is set by
        // anything but the reset
        row.delay_ns = 1000.0;
        row.skew_ns  = 62.5;
        #(PERIOD_NS / 4.0);
        checking = 1'b1;
        repeat (RESET_CYCLES) @(negedge TCLK);
        RST_N = 1'b1;

        repeat (DISABLED_CYCLES) @(negedge TCLK);
        TEST_EN = 1'b1;
        repeat (PARTIAL_CYCLES) @(negedge TCLK);

        // second reset mid-cycle during a sweep, TEST_EN kept high
        #(PERIOD_NS / 4.0);
        RST_N = 1'b0;
        repeat (RESET_CYCLES) @(negedge TCLK);
        RST_N = 1'b1;
        repeat (ENABLED_CYCLES) @(negedge TCLK);

        TEST_EN = 1'b0;
        repeat (DISABLED_CYCLES) @(negedge TCLK);
        #(PERIOD_NS / 4.0);
        checking = 1'b0;

        if (checked_edges != EDGES)
            $fatal(1, "checked %0d TCLK edges, expected %0d", checked_edges, EDGES);
        $display("checked %0d TCLK edges from reset on", checked_edges);
        $display("unknown_after_reset = %0d", unknown_bits);
        $finish;
    end

endmodule
