`timescale 1ns/1ps
// =============================================================================
// row_tb.sv   one readout row through the model, edges from plusargs
// =============================================================================
// The default edges are those of the charge_nl bench, in ns from the start,
// and each may be moved, in any order. The charge is collected from 1.5 to
// 2.5 us, while the photodiode integrates. +hcg makes it an HCG row, with
// dcg falling at 2.9 us unless +dcg_fall moves it; +dcg_rise raises it
// again. +retransfer pulses tx once more, for 500 ns, with no charge
// collected since the first transfer. shs comes in the last clock of the
// mode's Amplify step after the default tx fall, and stays there when
// +tx_fall moves the fall. The levels are printed 1 ns after the last edge.

module row_tb;

    `include "row_timing.svh"

    logic rst = 1'b1, tx = 1'b1, sel = 1'b0, dcg = 1'b1, amp_rst = 1'b1, shs = 1'b0;
    logic en_g2 = 1'b0, en_g4 = 1'b0;
    real  photo_current = 0.0;
    real  fd, col, out, sample;

    saslin_column column (
        .rst, .tx, .sel, .dcg, .amp_rst, .shs, .en_g2, .en_g4,
        .photo_current, .fd, .col, .out, .sample
    );

    // -------------------------------------------------------------------------
    // Row from plusargs
    // -------------------------------------------------------------------------
    real    charge       = 0.0;
    real    rst_fall     = 3000.0;
    real    release_time = 4500.0;
    real    tx_rise      = 5000.0;
    real    tx_fall      = 6000.0;
    real    shs_time     = -1.0;
    real    move_time    = -1.0;
    real    dcg_fall     = -1.0;
    real    dcg_rise     = -1.0;
    real    retransfer   = -1.0;
    integer gain         = 1;
    integer moved_gain   = 1;

    function automatic logic [1:0] enables(input integer setting);
        case (setting)
            1:       return 2'b00;
            2:       return 2'b10;
            4:       return 2'b11;
            default: $fatal(1, "row_tb: gain %0d is not 1, 2 or 4", setting);
        endcase
    endfunction

    initial begin
        void'($value$plusargs("charge=%f", charge));
        void'($value$plusargs("gain=%d", gain));
        void'($value$plusargs("rst_fall=%f", rst_fall));
        void'($value$plusargs("release=%f", release_time));
        void'($value$plusargs("tx_rise=%f", tx_rise));
        void'($value$plusargs("tx_fall=%f", tx_fall));
        if (!$value$plusargs("shs=%f", shs_time))
            shs_time = 6000.0 + CLOCK_NS
                       * (($test$plusargs("hcg") ? AMPLIFY_HCG_CLOCKS : AMPLIFY_CLOCKS) - 1);
        if ($value$plusargs("move=%f", move_time) && !$value$plusargs("moved_gain=%d", moved_gain))
            $fatal(1, "row_tb: +move needs +moved_gain");
        {en_g2, en_g4} = enables(gain);
        if ($test$plusargs("hcg") && !$value$plusargs("dcg_fall=%f", dcg_fall))
            dcg_fall = 2900.0;
        void'($value$plusargs("dcg_rise=%f", dcg_rise));
        void'($value$plusargs("retransfer=%f", retransfer));

        fork
            #1000.0        begin tx = 1'b0; sel = 1'b1; end
            #1500.0        photo_current = $test$plusargs("nan_current") ? 0.0 / 0.0 : charge / 1e-6;
            #2500.0        photo_current = 0.0;
            #(rst_fall)     rst = 1'b0;
            #(release_time) amp_rst = 1'b0;
            #(tx_rise)      tx = 1'b1;
            #(tx_fall)      tx = 1'b0;
            #(shs_time)     shs = 1'b1;
            if (move_time >= 0.0)
                #(move_time) {en_g2, en_g4} = enables(moved_gain);
            if (dcg_fall >= 0.0)
                #(dcg_fall) dcg = 1'b0;
            if (dcg_rise >= 0.0)
                #(dcg_rise) dcg = 1'b1;
            if (retransfer >= 0.0)
                #(retransfer) tx = 1'b1;
            if (retransfer >= 0.0)
                #(retransfer + 500.0) tx = 1'b0;
        join

        #1;
        $display("fd = %.9f", fd);
        $display("fdx = %.9f", column.fdx);
        $display("col = %.9f", col);
        $display("out = %.9f", out);
        $display("sample = %.9f", sample);
        $display("settled = %.9f", column.sample_settled);
        $display("reports = %0d", column.reports);
        $display("last report: %s", column.last_report);
        $finish;
    end

endmodule
