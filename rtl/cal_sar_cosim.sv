`timescale 1ns / 1ps

// One input and one output vector, the form that d_cosim maps bit by bit.
module cal_sar_cosim (
    input  logic [5:0] inputs,
    output logic [10:0] outputs
);

    logic [4:0] code;
    logic       cal_done, rep_en, sample, step, cmp_clk, low_gain;

    cal_sar sar (
        .clk(inputs[5]), .rst_n(inputs[4]), .en(inputs[3]), .cal_start(inputs[2]), .gain_low(inputs[1]),
        .cmp_out(inputs[0]),
        .code(code), .cal_done(cal_done), .rep_en(rep_en), .sample(sample), .step(step), .cmp_clk(cmp_clk),
        .low_gain(low_gain)
    );

    assign outputs = {code, cal_done, rep_en, sample, step, cmp_clk, low_gain};

endmodule
