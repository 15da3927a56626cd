`timescale 1ns / 1ps

// Inputs start undriven, as at power-up, and registers start unknown. rst_n goes low at 20 ns and rises at 400 ns.
// cmp_out stays unknown throughout, as from a comparator whose supply is not yet up.
// gain_low is high from 20 ns, so the clocked copies load the mode register after their power-on search.
module cal_sar_reset_tb;

    localparam int PORTS = 3;

    logic clk;
    logic stopped_clk;
    logic rst_n;
    logic en_low;
    logic en_high;
    logic cal_start;
    logic gain_low;
    logic cmp_out;

    logic [10:0] outputs [PORTS];

    // en low, en high, and en high with the clock absent until after reset
    cal_sar asleep (
        .clk(clk), .rst_n(rst_n), .en(en_low), .cal_start(cal_start), .gain_low(gain_low), .cmp_out(cmp_out),
        .code(outputs[0][10:6]), .cal_done(outputs[0][5]), .rep_en(outputs[0][4]),
        .sample(outputs[0][3]), .step(outputs[0][2]), .cmp_clk(outputs[0][1]),
        .low_gain(outputs[0][0])
    );

    cal_sar awake (
        .clk(clk), .rst_n(rst_n), .en(en_high), .cal_start(cal_start), .gain_low(gain_low), .cmp_out(cmp_out),
        .code(outputs[1][10:6]), .cal_done(outputs[1][5]), .rep_en(outputs[1][4]),
        .sample(outputs[1][3]), .step(outputs[1][2]), .cmp_clk(outputs[1][1]),
        .low_gain(outputs[1][0])
    );

    cal_sar unclocked (
        .clk(stopped_clk), .rst_n(rst_n), .en(en_high), .cal_start(cal_start), .gain_low(gain_low), .cmp_out(cmp_out),
        .code(outputs[2][10:6]), .cal_done(outputs[2][5]), .rep_en(outputs[2][4]),
        .sample(outputs[2][3]), .step(outputs[2][2]), .cmp_clk(outputs[2][1]),
        .low_gain(outputs[2][0])
    );

    function automatic string port_name(input int index);
        case (index)
            0: return "low_gain";
            1: return "cmp_clk";
            2: return "step";
            3: return "sample";
            4: return "rep_en";
            5: return "cal_done";
            default: return $sformatf("code[%0d]", index - 6);
        endcase
    endfunction

    function automatic string case_name(input int index);
        case (index)
            0: return "en low";
            1: return "en high";
            default: return "en high, clock absent in reset";
        endcase
    endfunction

    int unknown = 0;
    int samples = 0;

    task automatic sample_outputs(input string when);
        for (int instance_index = 0; instance_index < PORTS; instance_index++) begin
            for (int bit_index = 0; bit_index < 11; bit_index++)
                if (outputs[instance_index][bit_index] !== 1'b0 && outputs[instance_index][bit_index] !== 1'b1) begin
                    unknown++;
                    $display("unknown %s = %b at %0.1f ns, %s, %s", port_name(bit_index),
                             outputs[instance_index][bit_index], $realtime, when, case_name(instance_index));
                end
            samples++;
        end
    endtask

    // free-running clock from 5 ns; the second clock starts 200 ns after reset
    initial begin
        #5;
        clk = 1'b0;
        forever #25 clk = !clk;
    end

    initial begin
        #600;
        stopped_clk = 1'b0;
        forever #25 stopped_clk = !stopped_clk;
    end

    initial begin
        #20;
        rst_n = 1'b0;
        en_low = 1'b0;
        en_high = 1'b1;
        cal_start = 1'b0;
        gain_low = 1'b1;
        #200;
        sample_outputs("in reset");
        #179;
        sample_outputs("end of reset");
        #1;
        rst_n = 1'b1;
        #1;
        sample_outputs("after reset");
        #250;
        sample_outputs("five cycles after reset");
        #1000;
        sample_outputs("25 cycles after reset");
        #2000;
        sample_outputs("65 cycles after reset");
        $display("reset test: %0d unknown output bits in %0d samples", unknown, samples);
        $finish;
    end

endmodule
