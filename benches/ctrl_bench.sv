// Self-checking testbench of ldo_ctrl around the behavioural regulator
`timescale 1ns / 1ps

module ctrl_bench;

    localparam real CLOCK_NS = 20.0;
    localparam int WAKE_CYCLES = 150;
    localparam int STEP_CYCLES = 50;
    localparam int PD_HOLD_CYCLES = 25;
    // two synchroniser flops and the edge that acts on their output
    // An input that changes between edges is acted on more than SYNC_CYCLES - 1 and at most
    // SYNC_CYCLES cycles later.
    localparam int SYNC_CYCLES = 3;
    localparam real READY_LIMIT_NS = 12000.0;
    localparam real STEP_NS = STEP_CYCLES * CLOCK_NS;
    localparam real TIME_LIMIT_NS = 2.0e6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en_req;
    logic [1:0] range_req;
    logic       supply_up;
    logic       slowest;
    logic       pd;
    logic [2:0] shed;
    logic       ready;
    logic       bias_ok;
    logic       settled;

    ldo_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .en_req(en_req),
        .range_req(range_req),
        .bias_ok(bias_ok),
        .pd(pd),
        .shed(shed),
        .ready(ready)
    );

    regulator_model #(.SEED(20250)) regulator (
        .supply_up(supply_up),
        .slowest(slowest),
        .pd(pd),
        .shed(shed),
        .bias_ok(bias_ok),
        .settled(settled)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // check records
    localparam int MAX_CHECKS = 256;

    string check_names [0:MAX_CHECKS-1];
    int    check_runs [0:MAX_CHECKS-1];
    int    check_fails [0:MAX_CHECKS-1];
    int    check_total = 0;
    int    failures = 0;

    function automatic int check_index(input string name);
        for (int index = 0; index < check_total; index++)
            if (check_names[index] == name) return index;
        if (check_total == MAX_CHECKS) $fatal(1, "more than %0d checks", MAX_CHECKS);
        check_names[check_total] = name;
        check_runs[check_total] = 0;
        check_fails[check_total] = 0;
        check_total++;
        return check_total - 1;
    endfunction

    function automatic void check(input string name, input bit ok, input string detail);
        int index;
        index = check_index(name);
        check_runs[index]++;
        if (!ok) begin
            check_fails[index]++;
            failures++;
            $display("FAIL %s at %0.3f ns: %s", name, $realtime, detail);
        end
    endfunction

    function automatic void check_window(input string name, input real value_ns,
                                         input real low_ns, input real high_ns);
        check(name, value_ns >= low_ns - 0.001 && value_ns <= high_ns + 0.001,
              $sformatf("%0.3f ns, expected %0.3f to %0.3f ns", value_ns, low_ns, high_ns));
    endfunction

    function automatic void check_value(input string name, input logic [2:0] value,
                                        input logic [2:0] expected);
        check(name, value === expected, $sformatf("%b, expected %b", value, expected));
    endfunction

    function automatic void report();
        $display("");
        for (int index = 0; index < check_total; index++)
            $display("check %-36s %6d run %4d failed", check_names[index], check_runs[index],
                     check_fails[index]);
        $display("failures = %0d", failures);
    endfunction

    // event times and counts
    realtime bias_rise_at = 0, reset_release_at = 0, ready_rise_at = 0, ready_fall_at = 0;
    realtime pd_rise_at = 0, pd_fall_at = 0, shed_change_at = 0;
    int      ready_rises = 0, ready_falls = 0, pd_rises = 0, shed_changes = 0;
    logic    armed = 1'b0;

    always @(posedge bias_ok) bias_rise_at = $realtime;

    always @(posedge rst_n) reset_release_at = $realtime;

    always @(posedge ready) begin
        ready_rise_at = $realtime;
        ready_rises++;
    end

    always @(negedge ready) begin
        ready_fall_at = $realtime;
        ready_falls++;
    end

    always @(posedge pd) begin
        pd_rise_at = $realtime;
        pd_rises++;
    end

    always @(negedge pd) pd_fall_at = $realtime;

    always @(shed) begin
        shed_change_at = $realtime;
        shed_changes++;
    end

    // monitor: ready only over a settled output
    always @(ready or settled)
        if (armed)
            check("ready_settled", !(ready === 1'b1 && settled !== 1'b1),
                  $sformatf("ready %b while the output is not settled", ready));

    // monitor: power-down length
    always @(negedge pd)
        if (armed && rst_n === 1'b1)
            check_window("pd_hold", $realtime - pd_rise_at, PD_HOLD_CYCLES * CLOCK_NS, TIME_LIMIT_NS);

    // monitor: code steps while ready
    function automatic int code_of(input logic [2:0] value);
        case (value)
            3'b000:  return 3;
            3'b001:  return 2;
            3'b011:  return 1;
            3'b111:  return 0;
            default: return -1;
        endcase
    endfunction

    logic [2:0] shed_before;
    logic       ready_before;
    int         shed_age = 0;

    always @(negedge clk) begin
        if (shed_age < STEP_CYCLES) shed_age++;
        if (armed && shed !== shed_before) begin
            check("shed_code", code_of(shed) >= 0, $sformatf("shed %b", shed));
            if (ready_before === 1'b1 && ready === 1'b1) begin
                check("shed_adjacent", code_of(shed_before) - code_of(shed) == 1
                      || code_of(shed) - code_of(shed_before) == 1,
                      $sformatf("shed %b to %b", shed_before, shed));
                check("shed_rate", shed_age >= STEP_CYCLES,
                      $sformatf("shed changed %0d cycles after its last change", shed_age));
            end
            shed_age = 0;
        end
        shed_before = shed;
        ready_before = ready;
    end

    // monitor: wake-up time
    // The wait starts when en_req, the supply and rst_n all are up, or when ready falls
    // while they stay up.
    logic    demand;
    realtime wait_from = 0;
    logic    overdue_seen = 1'b0;

    assign demand = rst_n === 1'b1 && en_req === 1'b1 && supply_up === 1'b1;

    always @(posedge demand) begin
        wait_from = $realtime;
        overdue_seen = 1'b0;
    end

    always @(negedge ready)
        if (demand) begin
            wait_from = $realtime;
            overdue_seen = 1'b0;
        end

    always @(posedge ready)
        if (armed && demand)
            check_window("ready_deadline", $realtime - wait_from, 0.0, READY_LIMIT_NS);

    always @(negedge clk)
        if (armed && demand && ready !== 1'b1 && !overdue_seen
            && $realtime - wait_from > READY_LIMIT_NS) begin
            overdue_seen = 1'b1;
            check("ready_deadline", 1'b0, "no ready 12 us after the wake-up was asked for");
        end

    // monitor: known outputs
    always @(pd or shed or ready or armed)
        if (armed)
            // Icarus 13 gets $isunknown of a concatenation wrong, so the parity is used
            check("outputs_known", (^{pd, shed, ready}) !== 1'bx,
                  $sformatf("pd %b shed %b ready %b", pd, shed, ready));

    // helpers
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Each wait ends 1 ps after its event, so that the event records above are up to date.
    // The ports are arguments, so that the wait wakes on each of them.
    typedef enum {READY, PD, BIAS_OK} port_t;

    function automatic logic level_of(input port_t port, input logic ready_now, pd_now, bias_ok_now);
        case (port)
            READY:   return ready_now;
            PD:      return pd_now;
            default: return bias_ok_now;
        endcase
    endfunction

    task automatic wait_for(input port_t port, input logic level, input real limit_ns, output bit seen);
        fork : waiting
            wait (level_of(port, ready, pd, bias_ok) === level);
            #(limit_ns);
        join_any
        disable waiting;
        #0.001;
        seen = level_of(port, ready, pd, bias_ok) === level;
    endtask

    task automatic wait_shed_change(input real limit_ns, output bit seen);
        int count;
        count = shed_changes;
        fork : waiting
            @(shed);
            #(limit_ns);
        join_any
        disable waiting;
        #0.001;
        seen = shed_changes != count;
    endtask

    // ready, WAKE_CYCLES after the last rise of bias_ok or the end of reset
    task automatic expect_wake(input string name);
        realtime count_from;
        bit seen;
        wait_for(READY, 1'b1, READY_LIMIT_NS, seen);
        check({name, ".ready"}, seen, "no ready");
        if (seen) begin
            // the reset synchroniser holds the logic in reset for two more edges
            count_from = bias_rise_at;
            if (reset_release_at + 2 * CLOCK_NS > count_from)
                count_from = reset_release_at + 2 * CLOCK_NS;
            // the acting edge is the first of the count
            check_window({name, ".ready_count"}, ready_rise_at - count_from,
                         (WAKE_CYCLES + SYNC_CYCLES - 2) * CLOCK_NS,
                         (WAKE_CYCLES + SYNC_CYCLES - 1) * CLOCK_NS);
            check_value({name, ".code_3"}, shed, 3'b000);
        end
    endtask

    // reset with the supply up, then a wake-up and the steps down to the code
    task automatic power_on(input logic [1:0] code);
        bit seen;
        @(negedge clk);
        rst_n = 1'b0;
        en_req = 1'b1;
        range_req = code;
        supply_up = 1'b1;
        cycles(4);
        rst_n = 1'b1;
        wait_for(READY, 1'b1, READY_LIMIT_NS, seen);
        cycles((3 - code) * STEP_CYCLES + 4);
    endtask

    task automatic power_off();
        bit seen;
        @(negedge clk);
        en_req = 1'b0;
        wait_for(PD, 1'b1, READY_LIMIT_NS, seen);
        cycles(PD_HOLD_CYCLES + 10);
    endtask

    // scenarios
    task automatic reset_wake();
        int pd_count, shed_count;
        bit seen;
        @(negedge clk);
        rst_n = 1'b0;
        en_req = 1'b1;
        range_req = 2'd1;
        supply_up = 1'b1;
        cycles(10);
        rst_n = 1'b1;
        pd_count = pd_rises;
        shed_count = shed_changes;
        expect_wake("reset_wake");
        check("reset_wake.pd_low", pd_rises == pd_count && pd === 1'b0, "pd rose after the reset");
        check("reset_wake.code_held", shed_changes == shed_count, "shed changed before ready");

        // first step, then on to code 1
        wait_shed_change(STEP_NS, seen);
        check("reset_wake.first_step_seen", seen, "no step after ready");
        check_window("reset_wake.first_step", shed_change_at - ready_rise_at, CLOCK_NS, 2 * CLOCK_NS);
        cycles(2 * STEP_CYCLES);
        check_value("reset_wake.code_1", shed, 3'b011);
        check("reset_wake.steps", shed_changes == shed_count + 2,
              $sformatf("%0d changes of shed", shed_changes - shed_count));
    endtask

    task automatic power_down();
        realtime start;
        bit seen;
        power_on(2'd2);
        start = $realtime;
        en_req = 1'b0;
        wait_for(PD, 1'b1, READY_LIMIT_NS, seen);
        check("power_down.pd", seen, "no pd");
        check_window("power_down.ready_falls", ready_fall_at - start, (SYNC_CYCLES - 1) * CLOCK_NS,
                     SYNC_CYCLES * CLOCK_NS);
        check_window("power_down.pd_delay", pd_rise_at - ready_fall_at, 2 * CLOCK_NS, 2 * CLOCK_NS);
        cycles(3);
        check_value("power_down.shed_off", shed, 3'b000);
        check("power_down.bias_off", bias_ok === 1'b0, "bias_ok still high");

        // hold off well past the minimum
        cycles(100);
        check("power_down.pd_held", pd === 1'b1 && pd_fall_at < pd_rise_at, "pd fell while en_req was low");

        start = $realtime;
        en_req = 1'b1;
        wait_for(PD, 1'b0, READY_LIMIT_NS, seen);
        check_window("power_down.pd_falls", pd_fall_at - start, (SYNC_CYCLES - 1) * CLOCK_NS,
                     SYNC_CYCLES * CLOCK_NS);
        expect_wake("power_down");
        cycles(STEP_CYCLES + 2);
        check_value("power_down.code_2", shed, 3'b001);
    endtask

    task automatic en_pulse();
        bit seen;
        int ready_count;
        power_on(2'd2);
        ready_count = ready_falls;
        en_req = 1'b0;
        cycles(1);
        en_req = 1'b1;
        wait_for(PD, 1'b1, READY_LIMIT_NS, seen);
        check("en_pulse.pd", seen, "the one-cycle power-down request was lost");
        check("en_pulse.ready_falls", ready_falls == ready_count + 1 && ready_fall_at < pd_rise_at,
              "ready did not fall ahead of pd");
        wait_for(PD, 1'b0, READY_LIMIT_NS, seen);
        check_window("en_pulse.pd_length", pd_fall_at - pd_rise_at,
                     PD_HOLD_CYCLES * CLOCK_NS, (PD_HOLD_CYCLES + 1) * CLOCK_NS);
        expect_wake("en_pulse");
        cycles(STEP_CYCLES + 2);
        check_value("en_pulse.code_2", shed, 3'b001);
    endtask

    task automatic abort();
        realtime start;
        int ready_count;
        bit seen;
        power_on(2'd0);
        power_off();
        en_req = 1'b1;
        wait_for(BIAS_OK, 1'b1, READY_LIMIT_NS, seen);
        check("abort.bias", seen, "no bias_ok");

        // drop en_req 1 us into the count
        cycles(STEP_CYCLES);
        ready_count = ready_rises;
        start = $realtime;
        en_req = 1'b0;
        wait_for(PD, 1'b1, READY_LIMIT_NS, seen);
        check("abort.pd", seen, "no pd after the aborted wake-up");
        check_window("abort.pd_delay", pd_rise_at - start, (SYNC_CYCLES + 1) * CLOCK_NS,
                     (SYNC_CYCLES + 2) * CLOCK_NS);
        cycles(WAKE_CYCLES + 50);
        check("abort.no_ready", ready_rises == ready_count && ready === 1'b0, "ready after the abort");
        check("abort.pd_held", pd === 1'b1, "pd fell while en_req was low");

        en_req = 1'b1;
        expect_wake("abort");
        cycles(3 * STEP_CYCLES + 2);
        check_value("abort.code_0", shed, 3'b111);
    endtask

    task automatic bias_drop_wake();
        int pd_count, shed_count;
        bit seen;
        power_on(2'd3);
        power_off();
        en_req = 1'b1;
        wait_for(BIAS_OK, 1'b1, READY_LIMIT_NS, seen);
        pd_count = pd_rises;
        shed_count = shed_changes;

        // lose the supply 2.5 us into the count
        cycles(WAKE_CYCLES - 25);
        #3.7 supply_up = 1'b0;
        #1000 supply_up = 1'b1;
        check("bias_drop_wake.no_ready", ready === 1'b0, "ready while the supply was lost");
        expect_wake("bias_drop_wake");
        check("bias_drop_wake.pd_low", pd_rises == pd_count, "pd rose");
        check("bias_drop_wake.code_held", shed_changes == shed_count, "shed changed before ready");
    endtask

    task automatic bias_drop_ready();
        realtime start;
        int pd_count, shed_count;
        bit seen;
        power_on(2'd0);
        check_value("bias_drop_ready.code_0", shed, 3'b111);
        pd_count = pd_rises;

        #3.7 supply_up = 1'b0;
        start = $realtime;
        wait_for(READY, 1'b0, READY_LIMIT_NS, seen);
        check_window("bias_drop_ready.ready_falls", ready_fall_at - start,
                     (SYNC_CYCLES - 1) * CLOCK_NS, SYNC_CYCLES * CLOCK_NS);
        cycles(2);
        check_value("bias_drop_ready.code_3_at_drop", shed, 3'b000);
        shed_count = shed_changes;

        cycles(100);
        #5.1 supply_up = 1'b1;
        expect_wake("bias_drop_ready");
        check("bias_drop_ready.pd_low", pd_rises == pd_count, "pd rose");
        check("bias_drop_ready.code_held", shed_changes == shed_count, "shed changed before ready");
        cycles(3 * STEP_CYCLES + 2);
        check_value("bias_drop_ready.back_to_0", shed, 3'b111);
        check("bias_drop_ready.steps", shed_changes == shed_count + 3,
              $sformatf("%0d changes of shed", shed_changes - shed_count));
    endtask

    task automatic range_waking();
        int shed_count;
        bit seen;
        power_on(2'd3);
        power_off();
        shed_count = shed_changes;
        en_req = 1'b1;
        cycles(20);
        range_req = 2'd0;
        wait_for(BIAS_OK, 1'b1, READY_LIMIT_NS, seen);
        cycles(30);
        range_req = 2'd2;
        cycles(40);
        range_req = 2'd1;
        expect_wake("range_waking");
        check("range_waking.code_held", shed_changes == shed_count, "shed changed before ready");
        cycles(2 * STEP_CYCLES + 2);
        check_value("range_waking.code_1", shed, 3'b011);
        check("range_waking.steps", shed_changes == shed_count + 2,
              $sformatf("%0d changes of shed", shed_changes - shed_count));
    endtask

    task automatic range_on();
        int ready_count, shed_count;
        power_on(2'd3);
        ready_count = ready_falls;

        // down to code 0
        shed_count = shed_changes;
        range_req = 2'd0;
        cycles(3 * STEP_CYCLES + 4);
        check_value("range_on.code_0", shed, 3'b111);
        check("range_on.steps_down", shed_changes == shed_count + 3,
              $sformatf("%0d changes of shed", shed_changes - shed_count));

        // back up to code 3
        shed_count = shed_changes;
        range_req = 2'd3;
        cycles(3 * STEP_CYCLES + 4);
        check_value("range_on.code_3", shed, 3'b000);
        check("range_on.steps_up", shed_changes == shed_count + 3,
              $sformatf("%0d changes of shed", shed_changes - shed_count));

        // a new code while stepping
        range_req = 2'd0;
        cycles(STEP_CYCLES + 25);
        range_req = 2'd2;
        cycles(3 * STEP_CYCLES + 4);
        check_value("range_on.code_2", shed, 3'b001);

        check("range_on.ready_high", ready_falls == ready_count && ready === 1'b1, "ready fell");
    endtask

    task automatic range_glitch();
        logic [1:0] glitch_codes [0:1] = '{2'd0, 2'd3};
        int shed_count;
        logic code_0_seen;
        power_on(2'd2);

        // one sample of code 0, then of code 3, at every phase of the step interval
        // Glitches 7 cycles apart land on each of the 50 cycles of a step once.
        shed_count = shed_changes;
        foreach (glitch_codes[index]) begin
            repeat (STEP_CYCLES) begin
                range_req = glitch_codes[index];
                cycles(1);
                range_req = 2'd2;
                cycles(6);
            end
        end
        cycles(2 * STEP_CYCLES);
        check("range_glitch.ignored", shed_changes == shed_count && shed === 3'b001,
              $sformatf("shed %b after one-sample glitches", shed));

        // code 1 to 2 with the bits a sample apart, through 00
        range_req = 2'd1;
        cycles(STEP_CYCLES + 4);
        shed_count = shed_changes;
        code_0_seen = 1'b0;
        fork : watching
            forever @(shed) if (shed === 3'b111) code_0_seen = 1'b1;
            begin
                range_req = 2'b00;
                cycles(1);
                range_req = 2'b10;
                cycles(3 * STEP_CYCLES);
            end
        join_any
        disable watching;
        check("range_glitch.skew", !code_0_seen && shed === 3'b001 && shed_changes == shed_count + 1,
              $sformatf("shed %b after %0d changes", shed, shed_changes - shed_count));
    endtask

    // the first step edge after a time: one cycle after ready rose, then every STEP_CYCLES
    function automatic real step_edge_after(input real after);
        real edge_at;
        edge_at = ready_rise_at + CLOCK_NS;
        while (edge_at <= after) edge_at += STEP_NS;
        return edge_at;
    endfunction

    // steps toward a distant code, each STEP_CYCLES after the last change of shed
    task automatic expect_steps(input string name, input int count);
        real last_at;
        bit seen;
        seen = 1'b1;
        repeat (count)
            if (seen) begin
                last_at = shed_change_at;
                wait_shed_change(2 * STEP_NS, seen);
                check({name, ".step_seen"}, seen, "no step");
                if (seen)
                    check_window({name, ".step_period"}, shed_change_at - last_at, STEP_NS,
                                 STEP_NS);
            end
    endtask

    // range_req against the step edges
    // A change is taken at the third edge after it is sampled and a step uses the code from
    // before its edge, so a change 4.5 cycles ahead of a step edge is in time for it and one
    // 3.5 cycles ahead waits for the next.
    task automatic range_timing();
        real step_at;
        bit seen;
        power_on(2'd3);

        // in time, then on to code 0
        step_at = step_edge_after($realtime + 5 * CLOCK_NS);
        #(step_at - 4.5 * CLOCK_NS - $realtime);
        range_req = 2'd0;
        wait_shed_change(STEP_NS, seen);
        check("range_timing.in_time_seen", seen, "no step");
        check_window("range_timing.in_time", shed_change_at - step_at, CLOCK_NS, CLOCK_NS);
        expect_steps("range_timing", 2);
        check_value("range_timing.code_0", shed, 3'b111);

        // too late, then on to code 3
        step_at = step_edge_after($realtime + 5 * CLOCK_NS);
        #(step_at - 3.5 * CLOCK_NS - $realtime);
        range_req = 2'd3;
        wait_shed_change(step_at + 1.5 * CLOCK_NS - $realtime, seen);
        check("range_timing.too_late_held", !seen,
              $sformatf("shed %b at the edge after the change", shed));
        wait_shed_change(STEP_NS, seen);
        check("range_timing.too_late_seen", seen, "no step");
        check_window("range_timing.too_late_step", shed_change_at - step_at, STEP_NS + CLOCK_NS,
                     STEP_NS + CLOCK_NS);
        expect_steps("range_timing", 2);
        check_value("range_timing.code_3", shed, 3'b000);
    endtask

    // the logic supply first, the regulator's supply after en_req
    task automatic dvdd_first(input bit enable_at_release);
        realtime supply_at;
        int pd_count;
        bit seen;
        string name;
        name = enable_at_release ? "dvdd_first" : "dvdd_first_late_en";

        @(negedge clk);
        rst_n = 1'b0;
        supply_up = 1'b0;
        en_req = enable_at_release;
        range_req = 2'd3;
        cycles(50);
        rst_n = 1'b1;
        if (!enable_at_release) begin
            cycles(50);
            en_req = 1'b1;
        end
        pd_count = pd_rises;
        cycles(250);
        check({name, ".no_ready"}, ready === 1'b0, "ready without the supply");
        #3.3 supply_up = 1'b1;
        supply_at = $realtime;
        wait_for(BIAS_OK, 1'b1, READY_LIMIT_NS, seen);
        check({name, ".bias"}, seen, "no bias_ok");
        check({name, ".pd_low"}, pd_rises == pd_count && pd === 1'b0, "pd high while waiting for the supply");
        expect_wake(name);
        check_window({name, ".ready_after_supply"}, ready_rise_at - supply_at, 0.0, READY_LIMIT_NS);
    endtask

    // rst_n low between clock edges, outputs checked before the next edge
    task automatic reset_now(input string state);
        #3;
        rst_n = 1'b0;
        #1;
        check_value({"reset_in_", state, ".pd_at_once"}, {2'b00, pd}, 3'b000);
        check_value({"reset_in_", state, ".shed_at_once"}, shed, 3'b000);
        check_value({"reset_in_", state, ".ready_at_once"}, {2'b00, ready}, 3'b000);
        cycles(5);
        check({"reset_in_", state, ".held"}, pd === 1'b0 && shed === 3'b000 && ready === 1'b0,
              $sformatf("pd %b shed %b ready %b", pd, shed, ready));
        en_req = 1'b1;
        supply_up = 1'b1;
        range_req = 2'd3;
        cycles(1);
        rst_n = 1'b1;
        expect_wake({"reset_in_", state});
    endtask

    task automatic reset_states();
        bit seen;

        // counting, bias_ok high
        power_on(2'd3);
        power_off();
        en_req = 1'b1;
        wait_for(BIAS_OK, 1'b1, READY_LIMIT_NS, seen);
        cycles(WAKE_CYCLES / 2);
        @(negedge clk);
        reset_now("wake");

        // waiting for bias_ok
        power_on(2'd3);
        power_off();
        en_req = 1'b1;
        wait_for(PD, 1'b0, READY_LIMIT_NS, seen);
        cycles(2);
        reset_now("wake_no_bias");

        // on, code 0
        power_on(2'd0);
        reset_now("on");

        // on, between steps
        power_on(2'd3);
        range_req = 2'd0;
        cycles(STEP_CYCLES + 25);
        reset_now("stepping");

        // stopping, ready low and pd not yet high
        power_on(2'd1);
        en_req = 1'b0;
        @(negedge ready);
        reset_now("stopping");

        // off, early in the power-down hold
        power_on(2'd3);
        en_req = 1'b0;
        @(posedge pd);
        cycles(3);
        reset_now("off_hold");

        // off, after the hold
        power_on(2'd3);
        power_off();
        cycles(20);
        reset_now("off");
    endtask

    // run
    initial begin
        rst_n = 1'bx;
        en_req = 1'bx;
        range_req = 2'bxx;
        supply_up = 1'b0;
        slowest = 1'b1;
        #5;
        rst_n = 1'b0;
        #1;
        armed = 1'b1;

        // slowest regulator first, then drawn delays
        for (int pass = 0; pass < 2; pass++) begin
            slowest = pass == 0;
            reset_wake();
            power_down();
            en_pulse();
            abort();
            bias_drop_wake();
            bias_drop_ready();
            range_waking();
            range_on();
            range_glitch();
            range_timing();
            dvdd_first(1'b1);
            dvdd_first(1'b0);
            reset_states();
        end

        report();
        $finish;
    end

    // a hang counts as a failure
    initial begin
        #(TIME_LIMIT_NS);
        check("time_limit", 1'b0, "the scenarios did not finish");
        report();
        $finish;
    end

endmodule
