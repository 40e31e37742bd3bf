// Behavioural regulator for the logic benches: bias_ok and whether the output is within 2%
`timescale 1ns / 1ps

module regulator_model #(
    parameter int SEED = 1,
    parameter real BIAS_RISE_MIN_NS = 300.0,
    parameter real BIAS_RISE_MAX_NS = 500.0,
    parameter real BIAS_FALL_MIN_NS = 13.0,
    parameter real BIAS_FALL_MAX_NS = 36.0,
    // slowest code-3 wake-up from bias_ok rising to within 2% (ss, -20 C, 1.62 V, 10 mA)
    parameter real WAKE_MIN_NS = 1200.0,
    parameter real WAKE_MAX_NS = 1790.0,
    // 200 pF at 10 mA leaves the 24 mV band this long after the input is lost
    parameter real HOLD_UP_NS = 480.0
) (
    input  logic       supply_up,
    input  logic       slowest,
    input  logic       pd,
    input  logic [2:0] shed,
    output logic       bias_ok,
    output logic       settled
);

    integer seed = SEED;
    logic   running;

    assign running = supply_up === 1'b1 && pd === 1'b0;

    function automatic real pick(input real low, input real high);
        if (slowest) return high;
        return low + (high - low) * ($unsigned($random(seed)) % 1001) / 1000.0;
    endfunction

    // bias
    initial begin
        bias_ok = 1'b0;
        forever begin
            wait (running);
            fork : starting
                #(pick(BIAS_RISE_MIN_NS, BIAS_RISE_MAX_NS));
                @(negedge running);
            join_any
            disable starting;

            if (running) begin
                bias_ok = 1'b1;
                @(negedge running);
                if (supply_up === 1'b1) begin
                    fork : stopping
                        #(pick(BIAS_FALL_MIN_NS, BIAS_FALL_MAX_NS));
                        @(negedge supply_up);
                    join_any
                    disable stopping;
                end
                bias_ok = 1'b0;
            end
        end
    end

    // output
    // The wake-up time holds for code 3 only, so any other code while waking keeps the
    // output out of its band until shed is back at 000 and a whole wake-up has passed.
    initial begin
        settled = 1'b0;
        forever begin
            wait (bias_ok === 1'b1 && shed === 3'b000);
            fork : waking
                #(pick(WAKE_MIN_NS, WAKE_MAX_NS));
                @(negedge bias_ok);
                @(shed);
            join_any
            disable waking;

            if (bias_ok === 1'b1 && shed === 3'b000) begin
                settled = 1'b1;
                wait (pd !== 1'b0 || supply_up !== 1'b1);
                if (pd === 1'b0) begin
                    fork : holding
                        #(HOLD_UP_NS);
                        wait (pd !== 1'b0);
                    join_any
                    disable holding;
                end
                settled = 1'b0;
            end
        end
    end

endmodule
