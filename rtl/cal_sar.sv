`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_start,
    input  logic       gain_low,
    input  logic       cmp_out,
    output logic [4:0] code,
    output logic       cal_done,
    output logic       rep_en,
    output logic       sample,
    output logic       step,
    output logic       cmp_clk,
    output logic       low_gain
);

    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam logic [1:0] PH_SET = 2'd0, PH_TRACK = 2'd1, PH_STEP = 2'd2, PH_COMPARE = 2'd3;

    typedef enum logic [1:0] {IDLE, SETTLE, BITS, FINAL} state_t;

    logic gclk;
    logic run_n;

    // clock gate at the port
    cal_clock_gate clock_gate (.clk(clk), .gate(en), .gclk(gclk));

    // A low level of en, however short, clears the search asynchronously.
    assign run_n = rst_n & en;

    // code banks, kept through sleep
    logic [4:0] bank [2];
    logic [1:0] bank_valid;
    logic       select;
    logic       pending;

    // search state, cleared by en low
    state_t     state;
    logic       enabled;
    logic [1:0] settle_count;
    logic [1:0] phase;
    logic [2:0] bit_index;
    logic [2:0] start_sync;
    logic       step_rise;
    logic       step_hold;

    logic busy;
    logic need_cal;
    logic start_edge;
    logic commit;

    assign busy       = state != IDLE;
    assign need_cal   = !bank_valid[select] || pending;
    assign start_edge = start_sync[1] && !start_sync[2];
    assign commit     = state == FINAL && settle_count == 2'd1;

    assign code     = busy ? bank[!select] : bank[select];
    assign cal_done = !busy && bank_valid[select];
    assign step     = step_rise && step_hold;

    // en synchroniser, first stage; the state register is the second
    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) enabled <= 1'b0;
        else        enabled <= 1'b1;

    // Cleared to ones, so a cal_start already high when en rises is not taken for an edge.
    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) start_sync <= 3'b111;
        else        start_sync <= {start_sync[1:0], cal_start};

    // The request is cleared only where select commits, so en falling at the commit edge keeps both or neither.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)                           pending <= 1'b0;
        else if (run_n && commit)             pending <= 1'b0;
        else if (run_n && start_edge && !busy) pending <= 1'b1;

    // Gain mode: the pin is sampled on the falling edge and applied on the next rising edge, so a change
    // reaches the analog 25 to 75 ns after it. The mode holds while a calibration is wanted or running,
    // because the supply step of a change moves the replica by more than one code.
    logic gain_sync;

    always_ff @(negedge gclk or negedge rst_n)
        if (!rst_n) gain_sync <= 1'b0;
        else        gain_sync <= gain_low;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)                          low_gain <= 1'b0;
        else if (run_n && !busy && !need_cal) low_gain <= gain_sync;

    // search
    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) begin
            state        <= IDLE;
            settle_count <= '0;
            phase        <= PH_SET;
            bit_index    <= 3'd4;
            rep_en       <= 1'b0;
            sample       <= 1'b0;
            cmp_clk      <= 1'b0;
            step_hold    <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (enabled && need_cal) begin
                        state        <= SETTLE;
                        settle_count <= '0;
                        rep_en       <= 1'b1;
                        sample       <= 1'b1;
                    end
                // three cycles here and a fourth in the first bit's set
                SETTLE: begin
                    settle_count <= settle_count + 2'd1;
                    if (settle_count == 2'd2) begin
                        state     <= BITS;
                        phase     <= PH_SET;
                        bit_index <= 3'd4;
                    end
                end
                BITS: begin
                    phase <= phase + 2'd1;
                    case (phase)
                        PH_TRACK: begin
                            sample    <= 1'b0;
                            step_hold <= 1'b1;
                        end
                        PH_STEP:
                            cmp_clk <= 1'b1;
                        PH_COMPARE: begin
                            cmp_clk   <= 1'b0;
                            step_hold <= 1'b0;
                            sample    <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                            if (bit_index == 3'd0) begin
                                state        <= FINAL;
                                settle_count <= '0;
                            end
                        end
                        default: ;
                    endcase
                end
                // Two cycles at the final code in phase A: the comparator's input switches close at the
                // last compare and load live, which takes longer than one cycle to recover at slow_cold.
                FINAL: begin
                    settle_count <= settle_count + 2'd1;
                    if (settle_count == 2'd1) begin
                        state  <= IDLE;
                        rep_en <= 1'b0;
                        sample <= 1'b0;
                    end
                end
                default: state <= IDLE;
            endcase
        end

    // Phase B starts half a cycle after the hold switch opens, so the switch is open before the currents move.
    always_ff @(negedge gclk or negedge run_n)
        if (!run_n) step_rise <= 1'b0;
        else        step_rise <= state == BITS && (phase == PH_STEP || phase == PH_COMPARE);

    // trial code in the spare bank; one select flop commits it
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            bank[0]    <= RESET_CODE;
            bank[1]    <= RESET_CODE;
            bank_valid <= 2'b00;
            select     <= 1'b0;
        end else if (run_n) begin
            if (state == IDLE && enabled && need_cal) begin
                bank[!select]       <= RESET_CODE;
                bank_valid[!select] <= 1'b0;
            end else if (state == BITS && phase == PH_COMPARE) begin
                if (!cmp_out) bank[!select][bit_index] <= 1'b0;
                if (bit_index != 3'd0) bank[!select][bit_index - 3'd1] <= 1'b1;
                else bank_valid[!select] <= 1'b1;
            end else if (commit) begin
                select <= !select;
            end
        end

endmodule

module cal_clock_gate (
    input  logic clk,
    input  logic gate,
    output logic gclk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(gate), .GCLK(gclk));
`else
    logic gate_latched;

    // latch-based gate: a pulse that has started completes
    always_latch
        if (!clk) gate_latched = gate;

    assign gclk = clk && gate_latched;
`endif
endmodule
