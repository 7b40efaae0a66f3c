`timescale 1ns/1ps
// =============================================================================
// model_tb.sv   charge grid through the real-number model
// =============================================================================
// Each row follows the charge_nl bench: photodiode held in reset to 1 us,
// row selected at 1 us, exposure from 1.5 to 2.5 us, FD reset released at
// 3 us, amp_rst at 4.5 us, reference at 4.95 us, transfer 5 to 6 us, shs in
// the last clock of the mode's Amplify step. With +hcg=1 dcg falls at
// 2.9 us, and rises again at the start of the next row.

module model_tb;

    `include "row_timing.svh"

    string grid, results;
    int    hcg = 0;
    logic  rst = 1'b1, tx = 1'b1, sel = 1'b0, dcg = 1'b1, amp_rst = 1'b1, shs = 1'b0;
    real   photo_current = 0.0;
    real   fd, col, out, sample;

    saslin_column column (
        .rst, .tx, .sel, .dcg, .amp_rst, .shs, .en_g2(1'b0), .en_g4(1'b0),
        .photo_current, .fd, .col, .out, .sample
    );

    integer grid_file, results_file, count;
    real    charge, fd_reference, out_reference, sample_delay;

    initial begin
        if (!$value$plusargs("grid=%s", grid) || !$value$plusargs("results=%s", results))
            $fatal(1, "model_tb: +grid= and +results= are required");
        void'($value$plusargs("hcg=%d", hcg));
        sample_delay = CLOCK_NS * ((hcg == 0 ? AMPLIFY_CLOCKS : AMPLIFY_HCG_CLOCKS) - 1);
        grid_file = $fopen(grid, "r");
        if (grid_file == 0)
            $fatal(1, "model_tb: cannot open %s", grid);
        results_file = $fopen(results, "w");
        $fdisplay(results_file, "charge fd_ref fd_sig out_ref out_sig");
        count = 0;

        while ($fscanf(grid_file, "%f", charge) == 1) begin
            rst = 1'b1; tx = 1'b1; sel = 1'b0; dcg = 1'b1; amp_rst = 1'b1;
            #1000 tx = 1'b0; sel = 1'b1;
            #500  photo_current = charge / 1e-6;
            #1000 photo_current = 0.0;
            #400  dcg = hcg == 0;
            #100  rst = 1'b0;
            #1500 amp_rst = 1'b0;
            #450  fd_reference = fd; out_reference = out;
            #50   tx = 1'b1;
            #1000 tx = 1'b0;
            #(sample_delay) shs = 1'b1;
            #1    $fdisplay(results_file, "%.6e %.9f %.9f %.9f %.9f",
                            charge, fd_reference, fd, out_reference, sample);
            #49   shs = 1'b0; count++;
        end

        $fclose(grid_file);
        $fclose(results_file);
        if (count == 0)
            $fatal(1, "model_tb: %s holds no charge", grid);
        $display("model reports = %0d", column.reports);
        $finish;
    end

endmodule
