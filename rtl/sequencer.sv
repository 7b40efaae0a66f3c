`timescale 1ns/1ps
// =============================================================================
// sequencer.sv   row timing and gain decode
// =============================================================================

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] gain,
    input  logic       hcg,
    output logic       rst,
    output logic       tx,
    output logic       sel,
    output logic       dcg,
    output logic       amp_rst,
    output logic       shs,
    output logic       en_g2,
    output logic       en_g4,
    output logic       busy
);

    // -------------------------------------------------------------------------
    // Step starts in clocks
    // -------------------------------------------------------------------------
    `include "row_timing.svh"

    localparam int SETTLE_START   = FD_RESET_CLOCKS;
    localparam int SAMPLE_START   = SETTLE_START   + SETTLE_CLOCKS;
    localparam int TRANSFER_START = SAMPLE_START   + SAMPLE_CLOCKS;
    localparam int AMPLIFY_START  = TRANSFER_START + TRANSFER_CLOCKS;

    // DG opens two clocks before rst falls, while RST still holds fdx at
    // vrst, so that DG's channel charge leaves through fdx and not FD.
    localparam int DCG_FALL       = SETTLE_START - 2;

    // Release, shs and the row's end follow the mode's Amplify length.
    function automatic int release_start(input logic high_gain);
        return AMPLIFY_START + (high_gain ? AMPLIFY_HCG_CLOCKS : AMPLIFY_CLOCKS);
    endfunction

    function automatic int last_clock(input logic high_gain);
        return release_start(high_gain) + RELEASE_CLOCKS - 1;
    endfunction

    // -------------------------------------------------------------------------
    // Output levels, {sel, rst, tx, amp_rst, shs}
    // -------------------------------------------------------------------------
    localparam logic [4:0] LEVELS_RESET = 5'b01110;
    localparam logic [4:0] LEVELS_IDLE  = 5'b01010;

    function automatic logic [4:0] row_levels(input logic [7:0] position, input logic high_gain);
        if (position < SETTLE_START)
            return 5'b11010;
        else if (position < SAMPLE_START)
            return 5'b10010;
        else if (position < TRANSFER_START)
            return 5'b10000;
        else if (position < AMPLIFY_START)
            return 5'b10100;
        else if (position < release_start(high_gain))
            return {4'b1000, position == release_start(high_gain) - 1};
        else
            return 5'b01110;
    endfunction

    // dcg is low only inside a high conversion gain row
    function automatic logic dcg_level(input logic [7:0] position, input logic high_gain);
        return !(high_gain && position >= DCG_FALL && position < release_start(high_gain));
    endfunction

    // Codes 00 and 11 both give gain 1.
    function automatic logic [1:0] gain_enables(input logic [1:0] code);
        case (code)
            2'b01:   return 2'b10;
            2'b10:   return 2'b11;
            default: return 2'b00;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Row counter and registered outputs
    // -------------------------------------------------------------------------
    logic [7:0] position;
    logic [4:0] levels;
    logic       row_hcg;
    logic       row_done;

    assign {sel, rst, tx, amp_rst, shs} = levels;
    assign row_done = !busy || position == last_clock(row_hcg);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            position       <= '0;
            levels         <= LEVELS_RESET;
            row_hcg        <= 1'b0;
            dcg            <= 1'b1;
            {en_g2, en_g4} <= 2'b00;
        end else if (row_done && start) begin
            busy           <= 1'b1;
            position       <= '0;
            levels         <= row_levels(8'd0, hcg);
            row_hcg        <= hcg;
            dcg            <= dcg_level(8'd0, hcg);
            {en_g2, en_g4} <= gain_enables(gain);
        end else if (row_done) begin
            busy           <= 1'b0;
            position       <= '0;
            levels         <= LEVELS_IDLE;
            row_hcg        <= 1'b0;
            dcg            <= 1'b1;
        end else begin
            position       <= position + 8'd1;
            levels         <= row_levels(position + 8'd1, row_hcg);
            dcg            <= dcg_level(position + 8'd1, row_hcg);
        end
    end

endmodule
