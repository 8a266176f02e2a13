// -----------------------------------------------------------------------------
// sokbias_seq.sv   self-test sequencer of the pixel row
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sokbias_seq (
    input  logic        TCLK,
    input  logic        RST_N,
    input  logic        TEST_EN,
    input  logic [15:0] DIR,
    output logic        INJ_EN,
    output logic [16:0] INJ,
    output logic        TDO
);

    // waits and row size
    localparam int SETTLE_CYCLES = 32;
    localparam int HOLD_CYCLES   = 8;
    localparam int PIXELS        = 16;
    localparam int INJECTORS     = PIXELS + 1;

    typedef enum logic [2:0] {IDLE, SETTLE, CLEAR, SWEEP, HOLD, SHIFT, DONE} state_t;

    state_t      state;
    logic        null_sweep;
    logic [4:0]  count;
    logic        last;
    logic        clear;
    logic        capture_clear_n;
    logic [15:0] captured;
    logic [3:0]  next_bit;

    // end of the current step
    always_comb
        case (state)
            SETTLE:  last = count == 5'(SETTLE_CYCLES - 1);
            SWEEP:   last = count == 5'(INJECTORS - 1);
            HOLD:    last = count == 5'(HOLD_CYCLES - 1);
            SHIFT:   last = count == 5'(PIXELS - 1);
            default: last = 1'b1;
        endcase

    assign next_bit = count[3:0] + 4'd1;

    // TEST_EN is synchronous to TCLK, so dropping it takes effect at the
    // next rising edge. RST_N may be released at any TCLK phase while
    // TEST_EN is low, because every register then loads its reset value.

    // state and counter
    always_ff @(posedge TCLK or negedge RST_N)
        if (!RST_N) begin
            state      <= IDLE;
            null_sweep <= 1'b0;
            count      <= '0;
        end else if (!TEST_EN) begin
            state      <= IDLE;
            null_sweep <= 1'b0;
            count      <= '0;
        end else begin
            count <= last ? '0 : count + 5'd1;
            case (state)
                IDLE:    state <= SETTLE;
                SETTLE:  if (last) state <= CLEAR;
                CLEAR:   state <= SWEEP;
                SWEEP:   if (last) state <= HOLD;
                HOLD:    if (last) state <= SHIFT;
                SHIFT:
                    if (last) begin
                        if (null_sweep) state <= DONE;
                        else            state <= SETTLE;
                        null_sweep <= 1'b1;
                    end
                default: state <= DONE;
            endcase
        end

    // Counting TCLK rising edges from the first one that sees RST_N and
    // TEST_EN high, bit k of the preferred sweep is on TDO from edge 59 + k
    // to edge 60 + k, and bit k of the null sweep from edge 133 + k. The
    // tester samples TDO on the falling edge in between.

    // injectors, clear and TDO
    always_ff @(posedge TCLK or negedge RST_N)
        if (!RST_N) begin
            INJ_EN <= 1'b0;
            INJ    <= '0;
            clear  <= 1'b0;
            TDO    <= 1'b0;
        end else if (!TEST_EN) begin
            INJ_EN <= 1'b0;
            INJ    <= '0;
            clear  <= 1'b0;
            TDO    <= 1'b0;
        end else begin
            INJ_EN <= !(state == DONE || (state == SHIFT && last && null_sweep));
            clear  <= state == SETTLE && last;

            case (state)
                CLEAR:   INJ <= null_sweep ? 17'h10000 : 17'h00001;
                SWEEP:   if (!last) INJ <= null_sweep ? {1'b1, INJ[16:1]} : {INJ[15:0], 1'b1};
                SHIFT:   if (last) INJ <= '0;
                default: ;
            endcase

            case (state)
                HOLD:    TDO <= last ? captured[0] : 1'b0;
                SHIFT:   TDO <= last ? 1'b0 : captured[next_bit];
                default: TDO <= 1'b0;
            endcase
        end

    // capture flops
    assign capture_clear_n = RST_N & ~clear;

    // Each flop is clocked by its own DIR line with D tied high, so a short
    // pulse is caught at any TCLK phase.
    for (genvar k = 0; k < PIXELS; k++) begin : capture
        always_ff @(posedge DIR[k] or negedge capture_clear_n)
            if (!capture_clear_n) captured[k] <= 1'b0;
            else                  captured[k] <= 1'b1;
    end

endmodule
