// Control logic of the capless LDO, in the tile's always-on 1.2 V domain.
// We wake the regulator at code 3 (all five tail units), count WAKE_CYCLES while bias_ok is
// high and then raise ready, and only then step the load-range code down to the requested one,
// one code a microsecond. en_req low drops ready at once and raises pd two cycles later, and
// pd is then held for at least PD_HOLD_CYCLES. Reset is the regulator's inactive state (pd 0,
// shed 000, ready 0), so a reset never takes the rail away.
module ldo_ctrl #(
    // 3 us at 50 MHz: the slowest code-3 wake-up from bias_ok rising to an output within 2%
    // is 1.79 us (ss, -20 C, 1.62 V, 10 mA), so 1.2 us of margin
    parameter int WAKE_CYCLES = 150,
    parameter int STEP_CYCLES = 50,
    // 0.5 us: the shortest power-down that the rewake bench covers
    parameter int PD_HOLD_CYCLES = 25
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic [1:0] range_req,
    input  logic       bias_ok,
    output logic       pd,
    output logic [2:0] shed,
    output logic       ready
);

    typedef enum logic [1:0] {WAKE, ON, STOPPING, OFF} state_t;

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);
    localparam int STEP_BITS = $clog2(STEP_CYCLES);
    localparam int HOLD_BITS = $clog2(PD_HOLD_CYCLES + 1);

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // input synchronisers
    logic [1:0] en_sync, bias_sync;
    logic [1:0] range_meta, range_sync, range_last, range_target;
    logic       enabled, bias_running;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            // en_sync resets to enabled, as the sequencer resets to WAKE, so that a reset
            // with en_req high wakes straight on instead of first taking it as a power-down
            en_sync      <= 2'b11;
            bias_sync    <= 2'b00;
            range_meta   <= 2'b11;
            range_sync   <= 2'b11;
            range_last   <= 2'b11;
            range_target <= 2'b11;
        end else begin
            en_sync    <= {en_sync[0], en_req};
            bias_sync  <= {bias_sync[0], bias_ok};
            range_meta <= range_req;
            range_sync <= range_meta;
            range_last <= range_sync;
            // a code is taken only when two successive samples agree, so a bit caught
            // mid-change or a one-sample glitch never reaches the tail switches
            if (range_sync == range_last) range_target <= range_sync;
        end

    assign enabled      = en_sync[1];
    assign bias_running = bias_sync[1];

    // sequencer
    state_t                 state;
    logic [COUNT_BITS-1:0]  wake_count;
    logic [STEP_BITS-1:0]   step_count;
    logic [HOLD_BITS-1:0]   hold_count;
    logic [1:0]             code;
    logic                   step_due;

    assign step_due = (step_count == STEP_BITS'(STEP_CYCLES - 1));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= WAKE;
            wake_count <= '0;
            step_count <= '0;
            hold_count <= '0;
            code       <= 2'd3;
            pd         <= 1'b0;
            ready      <= 1'b0;
        end else begin
            case (state)
                WAKE: begin
                    if (!enabled) begin
                        state      <= STOPPING;
                        hold_count <= '0;
                    end else if (!bias_running) begin
                        wake_count <= '0;
                    end else if (wake_count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
                        state      <= ON;
                        ready      <= 1'b1;
                        // the first step follows ready by one cycle
                        step_count <= STEP_BITS'(STEP_CYCLES - 1);
                    end else begin
                        wake_count <= wake_count + 1'b1;
                    end
                end

                ON: begin
                    step_count <= step_due ? '0 : step_count + 1'b1;
                    if (step_due && code > range_target) code <= code - 1'b1;
                    if (step_due && code < range_target) code <= code + 1'b1;

                    if (!enabled) begin
                        state      <= STOPPING;
                        ready      <= 1'b0;
                        hold_count <= '0;
                    end else if (!bias_running) begin
                        // the rail is lost: wake again from code 3
                        state      <= WAKE;
                        ready      <= 1'b0;
                        wake_count <= '0;
                        code       <= 2'd3;
                    end
                end

                STOPPING: begin
                    hold_count <= hold_count + 1'b1;
                    if (hold_count == HOLD_BITS'(1)) begin
                        state      <= OFF;
                        pd         <= 1'b1;
                        hold_count <= '0;
                        code       <= 2'd3;
                    end
                end

                OFF: begin
                    if (hold_count != HOLD_BITS'(PD_HOLD_CYCLES - 1)) begin
                        hold_count <= hold_count + 1'b1;
                    end else if (enabled) begin
                        state      <= WAKE;
                        pd         <= 1'b0;
                        wake_count <= '0;
                    end
                end

                default: state <= WAKE;
            endcase
        end

    // code 3: shed 000, 2: 001, 1: 011, 0: 111
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) shed <= 3'b000;
        else          shed <= {code < 2'd1, code < 2'd2, code < 2'd3};

endmodule
