// -----------------------------------------------------------------------------
// sokbias_seq_tb.sv   self-checking testbench of the self-test sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sokbias_seq_tb;

    // tester clock
    localparam real PERIOD_NS = 1000.0;

    // sequence as given in the datasheet, in TCLK rising edges counted from
    // the first edge that sees RST_N and TEST_EN high
    localparam int FIRST_CLEAR  = 33;
    localparam int FIRST_LIGHT  = 34;
    localparam int FIRST_SHIFT  = 59;
    localparam int SECOND_CLEAR = 107;
    localparam int SECOND_LIGHT = 108;
    localparam int SECOND_SHIFT = 133;
    localparam int END_CYCLE    = 149;
    localparam int LAST_CHECKED = 160;

    localparam logic [31:0] GOOD_BITS = 32'h0000_ffff;

    logic        TCLK    = 1'b0;
    logic        RST_N   = 1'b0;
    logic        TEST_EN = 1'b0;
    logic [15:0] DIR;
    logic        INJ_EN;
    logic [16:0] INJ;
    logic        TDO;

    int failures = 0;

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

    // expected outputs of one cycle
    function automatic logic [16:0] expected_inj(input int cycle);
        logic [16:0] pattern = '0;
        for (int k = 0; k < 17; k++) begin
            if (cycle >= FIRST_LIGHT + k && cycle < FIRST_SHIFT + 16)
                pattern[k] = 1'b1;
            if (cycle >= SECOND_LIGHT + k && cycle < SECOND_SHIFT + 16)
                pattern[16 - k] = 1'b1;
        end
        return pattern;
    endfunction

    function automatic logic expected_inj_en(input int cycle);
        return cycle >= 1 && cycle < END_CYCLE;
    endfunction

    function automatic logic expected_clear(input int cycle);
        return cycle == FIRST_CLEAR || cycle == SECOND_CLEAR;
    endfunction

    function automatic string bit_string(input logic [31:0] bits);
        string text = "";
        for (int i = 0; i < 32; i++) begin
            text = {text, bits[i] === 1'b1 ? "1" : bits[i] === 1'b0 ? "0" : "x"};
            if (i == 15)
                text = {text, " "};
        end
        return text;
    endfunction

    // row settings
    task automatic set_row(input real delay_ns, input real skew_ns, input int dead_pixel,
                           input int null_pixel, input real off_pulse_ns);
        row.delay_ns     = delay_ns;
        row.skew_ns      = skew_ns;
        row.dead_pixel   = dead_pixel;
        row.null_pixel   = null_pixel;
        row.off_pulse_ns = off_pulse_ns;
    endtask

    // Checks every output on the falling edge after each rising edge, reads
    // the 32 bits at the datasheet cycles and counts the wrong ones. With
    // enable_high set, TEST_EN is high already and the count starts at the
    // next rising edge.
    task automatic run_sequence(input string name, input logic [31:0] expected_bits,
                                input bit enable_high);
        logic [31:0] bits = 'x;
        int          wrong_bits = 0;
        int          wrong_cycles = 0;

        if (!enable_high) begin
            @(negedge TCLK);
            TEST_EN = 1'b1;
        end

        for (int cycle = 1; cycle <= LAST_CHECKED; cycle++) begin
            @(posedge TCLK);
            @(negedge TCLK);

            if (cycle >= FIRST_SHIFT && cycle < FIRST_SHIFT + 16)
                bits[cycle - FIRST_SHIFT] = TDO;
            else if (cycle >= SECOND_SHIFT && cycle < SECOND_SHIFT + 16)
                bits[16 + cycle - SECOND_SHIFT] = TDO;

            if (INJ_EN !== expected_inj_en(cycle) || INJ !== expected_inj(cycle)
                    || dut.clear !== expected_clear(cycle)
                    || (TDO !== 1'b0 && !(cycle >= FIRST_SHIFT && cycle < FIRST_SHIFT + 16)
                        && !(cycle >= SECOND_SHIFT && cycle < SECOND_SHIFT + 16))) begin
                if (wrong_cycles < 4)
                    $display("  %s cycle %0d: INJ_EN %b INJ %b clear %b TDO %b, expected %b %b %b",
                             name, cycle, INJ_EN, INJ, dut.clear, TDO, expected_inj_en(cycle),
                             expected_inj(cycle), expected_clear(cycle));
                wrong_cycles++;
            end
        end

        for (int i = 0; i < 32; i++)
            if (bits[i] !== expected_bits[i])
                wrong_bits++;

        $display("%-16s bits %s  expected %s  wrong bits %0d  wrong cycles %0d",
                 name, bit_string(bits), bit_string(expected_bits), wrong_bits, wrong_cycles);
        failures += wrong_bits + wrong_cycles;
    endtask

    // idle between runs
    task automatic drop_enable(input int cycles);
        @(negedge TCLK);
        TEST_EN = 1'b0;
        repeat (cycles) @(negedge TCLK);
    endtask

    // outputs low, counted once per check
    task automatic expect_low(input string name, input string when);
        if (INJ_EN !== 1'b0 || INJ !== '0 || TDO !== 1'b0) begin
            $display("  %s: outputs not low %s (INJ_EN %b INJ %b TDO %b)", name, when, INJ_EN, INJ, TDO);
            failures++;
        end
    endtask

    // interrupted runs
    task automatic reset_case(input string name, input int at_cycle);
        drop_enable(2);
        TEST_EN = 1'b1;
        repeat (at_cycle) @(posedge TCLK);
        #(PERIOD_NS / 4.0);
        RST_N = 1'b0;
        #1;
        expect_low(name, "1 ns after RST_N falls");
        repeat (3) begin
            @(negedge TCLK);
            expect_low(name, "while RST_N is low");
        end
        RST_N = 1'b1;
        run_sequence({name, " after"}, GOOD_BITS, 1'b1);
    endtask

    task automatic enable_case(input string name, input int at_cycle);
        drop_enable(2);
        TEST_EN = 1'b1;
        repeat (at_cycle) @(posedge TCLK);
        @(negedge TCLK);
        TEST_EN = 1'b0;
        repeat (5) begin
            @(negedge TCLK);
            expect_low(name, "after TEST_EN falls");
        end
        run_sequence({name, " after"}, GOOD_BITS, 1'b0);
    endtask

    initial begin
        repeat (3) @(negedge TCLK);
        RST_N = 1'b1;
        repeat (2) @(negedge TCLK);

        // good rows at both delay settings and across the TCLK phase
        set_row(1000.0, 0.0, -1, -1, -1.0);
        run_sequence("good 1us", GOOD_BITS, 1'b0);
        drop_enable(3);
        set_row(1000.0, 62.5, -1, -1, -1.0);
        run_sequence("good 1us skew", GOOD_BITS, 1'b0);
        drop_enable(3);
        set_row(2500.0, 0.0, -1, -1, -1.0);
        run_sequence("good 2.5us", GOOD_BITS, 1'b0);
        drop_enable(3);
        set_row(4000.0, 0.0, -1, -1, -1.0);
        run_sequence("good 4us", GOOD_BITS, 1'b0);
        drop_enable(3);
        set_row(4000.0, 62.5, -1, -1, -1.0);
        run_sequence("good 4us skew", GOOD_BITS, 1'b0);
        drop_enable(3);

        // late pulses after light-off fall in the wait before the clear
        set_row(1000.0, 62.5, -1, -1, 20000.0);
        run_sequence("good off pulses", GOOD_BITS, 1'b0);
        drop_enable(3);

        // dead pixels read 0 in the preferred sweep
        set_row(1000.0, 62.5, 6, -1, -1.0);
        run_sequence("dead 6 1us", GOOD_BITS & ~(32'h1 << 6), 1'b0);
        drop_enable(3);
        set_row(4000.0, 0.0, 15, -1, -1.0);
        run_sequence("dead 15 4us", GOOD_BITS & ~(32'h1 << 15), 1'b0);
        drop_enable(3);
        set_row(1000.0, 0.0, 0, -1, -1.0);
        run_sequence("dead 0 1us", GOOD_BITS & ~(32'h1 << 0), 1'b0);
        drop_enable(3);

        // null-order pixels read 1 in the null sweep
        set_row(1000.0, 62.5, -1, 9, -1.0);
        run_sequence("null 9 1us", GOOD_BITS | (32'h1 << (16 + 9)), 1'b0);
        drop_enable(3);
        set_row(4000.0, 62.5, -1, 0, -1.0);
        run_sequence("null 0 4us", GOOD_BITS | (32'h1 << 16), 1'b0);
        drop_enable(3);
        set_row(4000.0, 0.0, -1, 15, -1.0);
        run_sequence("null 15 4us", GOOD_BITS | (32'h1 << (16 + 15)), 1'b0);
        drop_enable(3);

        // reset in the first sweep, in the first shift and in the second sweep
        set_row(1000.0, 62.5, -1, -1, 20000.0);
        reset_case("reset sweep", 42);
        reset_case("reset shift", 66);
        reset_case("reset null", 115);

        // TEST_EN dropped in the settle wait, the sweep and the last shift
        enable_case("enable settle", 20);
        enable_case("enable sweep", 40);
        enable_case("enable shift", 140);

        drop_enable(3);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stops a run that hangs, after far more cycles than the cases need.
    initial begin
        #(PERIOD_NS * 5000.0);
        $fatal(1, "sokbias_seq_tb did not finish within 5000 TCLK cycles");
    end

endmodule
