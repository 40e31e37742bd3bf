// ldo_ctrl packed into one input and one output vector for ngspice's d_cosim
`timescale 1ns / 1ps

module ldo_ctrl_cosim (
    input  logic [4:0] requests,
    output logic [4:0] controls
);

    // The 50 MHz clock runs here, inside Icarus, so its edges never reach ngspice's event queue
    // and never bound the analog timestep.
    logic clk = 1'b0;
    always #10 clk = ~clk;

    logic       rst_n, en_req, bias_ok, pd, ready;
    logic [1:0] range_req;
    logic [2:0] shed;

    // d_cosim hands the first bridge node of a vector to its most significant bit
    assign {rst_n, en_req, range_req, bias_ok} = requests;
    assign controls = {pd, shed, ready};

    ldo_ctrl control (
        .clk, .rst_n, .en_req, .range_req, .bias_ok,
        .pd, .shed, .ready
    );

endmodule
