// ldo_ctrl's outputs after a reset with every input unknown
`timescale 1ns / 1ps

module ctrl_reset;

    localparam real CLOCK_NS = 20.0;
    localparam int HOLD_CYCLES = 8;
    localparam int CASES = 4;

    // one instance per clock: running, stopped low, stopped high, unknown
    logic       clk [0:CASES-1];
    logic       rst_n;
    logic       en_req;
    logic [1:0] range_req;
    logic       bias_ok;
    logic       pd [0:CASES-1];
    logic [2:0] shed [0:CASES-1];
    logic       ready [0:CASES-1];

    string case_names [0:CASES-1] = '{"clock running", "clock stopped low",
                                      "clock stopped high", "clock unknown"};
    int    unknown_outputs = 0;

    for (genvar index = 0; index < CASES; index++) begin : cases
        ldo_ctrl dut (
            .clk(clk[index]),
            .rst_n(rst_n),
            .en_req(en_req),
            .range_req(range_req),
            .bias_ok(bias_ok),
            .pd(pd[index]),
            .shed(shed[index]),
            .ready(ready[index])
        );
    end

    initial begin
        clk[0] = 1'b0;
        forever #(CLOCK_NS / 2) clk[0] = ~clk[0];
    end

    function automatic void count(input int index, input string signal, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            $display("%s: %s is %b", case_names[index], signal, value);
        end
    endfunction

    initial begin
        clk[1] = 1'b0;
        clk[2] = 1'b1;
        clk[3] = 1'bx;
        rst_n = 1'bx;
        en_req = 1'bx;
        range_req = 2'bxx;
        bias_ok = 1'bx;

        // rst_n falls between clock edges from an unknown start
        #(CLOCK_NS * 2.3);
        rst_n = 1'b0;
        #(CLOCK_NS * HOLD_CYCLES);

        for (int index = 0; index < CASES; index++) begin
            count(index, "pd", pd[index]);
            for (int bit_index = 0; bit_index < 3; bit_index++)
                count(index, $sformatf("shed[%0d]", bit_index), shed[index][bit_index]);
            count(index, "ready", ready[index]);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
