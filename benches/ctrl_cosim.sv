// dincap_ctrl for ngspice's d_cosim: one input vector and one output vector

`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [6:0] inputs,
    output logic [6:0] outputs
);

    dincap_ctrl ctrl (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .en_req(inputs[2]),
        .test_req(inputs[3]),
        .trim_in(inputs[6:4]),
        .EN(outputs[0]),
        .TEST(outputs[1]),
        .CHG(outputs[2]),
        .TRIM(outputs[5:3]),
        .READY(outputs[6])
    );

endmodule
