`timescale 1ns/1ps
// =============================================================================
// sequencer_reset_tb.sv   sequencer outputs under reset with unknown inputs
// =============================================================================

module sequencer_reset_tb;

    localparam real PERIOD = 50.0;

    // An HCG row's Amplify runs from clock 100 to 145, an LCG row's to 129.
    localparam int HCG_EXTRA_AMPLIFY_CLOCK = 137;

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic [1:0] gain  = 2'bxx;
    logic       hcg   = 1'bx;
    logic       rst, tx, sel, dcg, amp_rst, shs, en_g2, en_g4, busy;

    sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .gain    (gain),
        .hcg     (hcg),
        .rst     (rst),
        .tx      (tx),
        .sel     (sel),
        .dcg     (dcg),
        .amp_rst (amp_rst),
        .shs     (shs),
        .en_g2   (en_g2),
        .en_g4   (en_g4),
        .busy    (busy)
    );

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    int unknown_outputs = 0;
    int checks          = 0;

    function automatic void count_unknown(input string moment);
        logic [8:0] outputs;
        outputs = {rst, tx, sel, dcg, amp_rst, shs, en_g2, en_g4, busy};
        checks++;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_outputs++;
        if ($isunknown(outputs))
            $display("UNKNOWN at %0.3f ns %s: rst tx sel dcg amp_rst shs en_g2 en_g4 busy are %b",
                     $realtime, moment, outputs);
    endfunction

    // -------------------------------------------------------------------------
    // Clock cycles
    // -------------------------------------------------------------------------
    // In reset the other inputs toggle between unknown values after each
    // checked edge.
    task automatic clocks_in_reset(input int count, input string moment);
        repeat (count) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #1 count_unknown(moment);
            start = ~start;
            gain  = ~gain;
            hcg   = ~hcg;
            #(PERIOD / 2.0 - 1.0) clk = 1'b0;
        end
    endtask

    // released with start low, then idle
    task automatic release_to_idle(input string moment);
        start = 1'b0;
        gain  = 2'b00;
        hcg   = 1'b0;
        #(PERIOD / 2.0) rst_n = 1'b1;
        repeat (4) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #1 count_unknown(moment);
            #(PERIOD / 2.0 - 1.0) clk = 1'b0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Scenario
    // -------------------------------------------------------------------------
    initial begin
        // reset asserted with every other input unknown
        #20 rst_n = 1'b0;
        #1 count_unknown("after rst_n fell");

        // clock running, start, gain and hcg still unknown
        clocks_in_reset(8, "after a clock edge in reset");

        // clock unknown again
        clk = 1'bx;
        #(PERIOD) count_unknown("with the clock unknown in reset");
        clk = 1'b0;

        release_to_idle("idle after reset");

        // HCG row reset in its extra Amplify clocks, inputs unknown after
        gain  = 2'b10;
        hcg   = 1'b1;
        start = 1'b1;
        #(PERIOD / 2.0) clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
        start = 1'b0;
        repeat (HCG_EXTRA_AMPLIFY_CLOCK) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
        #(PERIOD / 4.0) count_unknown("in an HCG row's extra Amplify clocks");
        if ({sel, rst, tx, dcg, amp_rst, shs, busy} !== 7'b1000001) begin
            $display("UNKNOWN scenario is not in an HCG Amplify step: sel rst tx dcg amp_rst shs busy are %b",
                     {sel, rst, tx, dcg, amp_rst, shs, busy});
            unknown_outputs++;
        end
        rst_n = 1'b0;
        start = 1'bx;
        gain  = 2'bxx;
        hcg   = 1'bx;
        #1 count_unknown("after rst_n fell in an HCG row");
        clocks_in_reset(4, "after a clock edge in reset from an HCG row");
        release_to_idle("idle after reset from an HCG row");

        if (checks != 24) begin
            $display("UNKNOWN scenario ran %0d checks, expected 24", checks);
            unknown_outputs++;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
