`timescale 1ns / 1ps

// One input and one output vector, the form that d_cosim maps bit by bit.
module cal_sar_cosim (
    input  logic [4:0] inputs,
    output logic [9:0] outputs
);

    logic [4:0] code;
    logic       cal_done, rep_en, sample, step, cmp_clk;

    cal_sar sar (
        .clk(inputs[4]), .rst_n(inputs[3]), .en(inputs[2]), .cal_start(inputs[1]), .cmp_out(inputs[0]),
        .code(code), .cal_done(cal_done), .rep_en(rep_en), .sample(sample), .step(step), .cmp_clk(cmp_clk)
    );

    assign outputs = {code, cal_done, rep_en, sample, step, cmp_clk};

endmodule
