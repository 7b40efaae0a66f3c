`timescale 1ns/1ps
// =============================================================================
// sequencer_tb.sv   self-checking sequencer testbench around the column model
// =============================================================================

module sequencer_tb;

    // -------------------------------------------------------------------------
    // Row timing in clocks
    // -------------------------------------------------------------------------
    localparam real PERIOD = 50.0;

    localparam int FD_RESET_CLOCKS    = 40;
    localparam int SETTLE_CLOCKS      = 30;
    localparam int SAMPLE_CLOCKS      = 10;
    localparam int TRANSFER_CLOCKS    = 20;
    localparam int AMPLIFY_CLOCKS     = 30;
    localparam int AMPLIFY_HCG_CLOCKS = 46;
    localparam int RELEASE_CLOCKS     = 30;

    localparam int LCG_ROW_CLOCKS     = 160;
    localparam int HCG_ROW_CLOCKS     = 176;

    localparam int SETTLE_START       = FD_RESET_CLOCKS;
    localparam int SAMPLE_START       = SETTLE_START + SETTLE_CLOCKS;
    localparam int TRANSFER_START     = SAMPLE_START + SAMPLE_CLOCKS;
    localparam int AMPLIFY_START      = TRANSFER_START + TRANSFER_CLOCKS;
    localparam int DCG_FALL           = SETTLE_START - 2;

    // Release, shs and the row's end in each mode
    function automatic int release_start(input logic high_gain);
        return AMPLIFY_START + (high_gain ? AMPLIFY_HCG_CLOCKS : AMPLIFY_CLOCKS);
    endfunction

    function automatic int row_clocks(input logic high_gain);
        return release_start(high_gain) + RELEASE_CLOCKS;
    endfunction

    function automatic int shs_clock(input logic high_gain);
        return release_start(high_gain) - 1;
    endfunction

    // Clocks at which the per-row checks read the model. FD is read once the
    // model's tx line is off, whatever its fall time at the corner.
    localparam int RESET_READ_CLOCK     = 20;
    localparam int REFERENCE_READ_CLOCK = SAMPLE_START + 5;

    function automatic int fd_read_clock(input logic high_gain);
        return shs_clock(high_gain) - 1;
    endfunction

    // -------------------------------------------------------------------------
    // Tolerances and sizes
    // -------------------------------------------------------------------------
    // Levels that the model holds settled are checked to VOLTAGE_TOLERANCE.
    // The reference and the sample carry the model's lags, so they are
    // checked to its SAMPLE_BAND referred through the gain.
    localparam real VOLTAGE_TOLERANCE = 10e-6;
    localparam real RATIO_TOLERANCE   = 0.05;
    localparam int  MAX_ROWS          = 64;
    localparam int  PINS              = 9;

    // rows that the scenario completes and aborts in each mode
    localparam int  LCG_ROWS_CLOSED   = 20;
    localparam int  HCG_ROWS_CLOSED   = 19;
    localparam int  LCG_ROWS_ABORTED  = 4;
    localparam int  HCG_ROWS_ABORTED  = 4;

    // -------------------------------------------------------------------------
    // Sequencer and column model
    // -------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [1:0] gain  = 2'b00;
    logic       hcg   = 1'b0;
    logic       rst, tx, sel, dcg, amp_rst, shs, en_g2, en_g4, busy;

    real photo_current = 0.0;
    real fd, col, out, sample;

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

    saslin_column column (
        .rst           (rst),
        .tx            (tx),
        .sel           (sel),
        .dcg           (dcg),
        .amp_rst       (amp_rst),
        .shs           (shs),
        .en_g2         (en_g2),
        .en_g4         (en_g4),
        .photo_current (photo_current),
        .fd            (fd),
        .col           (col),
        .out           (out),
        .sample        (sample)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Failure count
    // -------------------------------------------------------------------------
    int failures = 0;
    bit checking = 1'b0;

    function automatic void fail(input string reason);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, reason);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Names for messages
    // -------------------------------------------------------------------------
    function automatic string pin_name(input int pin);
        case (pin)
            0:       return "sel";
            1:       return "rst";
            2:       return "tx";
            3:       return "amp_rst";
            4:       return "shs";
            5:       return "en_g2";
            6:       return "en_g4";
            7:       return "busy";
            default: return "dcg";
        endcase
    endfunction

    function automatic string mode_name(input logic high_gain);
        return high_gain ? "HCG" : "LCG";
    endfunction

    function automatic string step_name(input int clock, input logic high_gain);
        if (clock < SETTLE_START)               return "FD reset";
        if (clock < SAMPLE_START)               return "column settles";
        if (clock < TRANSFER_START)             return "reset sample";
        if (clock < AMPLIFY_START)              return "transfer";
        if (clock < release_start(high_gain))   return "amplify";
        return "release";
    endfunction

    // -------------------------------------------------------------------------
    // Gain codes
    // -------------------------------------------------------------------------
    // Codes 00 and 11 are both gain 1.
    function automatic logic [1:0] decoded_enables(input logic [1:0] code);
        if (code == 2'b01) return 2'b10;
        if (code == 2'b10) return 2'b11;
        return 2'b00;
    endfunction

    function automatic int nominal_gain(input logic [1:0] code);
        if (code == 2'b01) return 2;
        if (code == 2'b10) return 4;
        return 1;
    endfunction

    function automatic real model_gain(input logic [1:0] code);
        if (code == 2'b01) return column.gain2;
        if (code == 2'b10) return column.gain4;
        return column.gain1;
    endfunction

    function automatic real model_offset(input logic [1:0] code);
        if (code == 2'b01) return column.offset2;
        if (code == 2'b10) return column.offset4;
        return column.offset1;
    endfunction

    // -------------------------------------------------------------------------
    // Expected row
    // -------------------------------------------------------------------------
    // The bench keeps its own row position from start and rst_n, and from it
    // the level that every pin must have. Counts are kept for each mode,
    // indexed by hcg.
    bit         row_active    = 1'b0;
    bit         held_in_reset = 1'b1;
    int         row_clock     = 0;
    int         row_count     = 0;
    int         rows_opened   [2] = '{0, 0};
    int         rows_closed   [2] = '{0, 0};
    int         rows_aborted  [2] = '{0, 0};
    int         shs_expected  [2] = '{0, 0};
    int         row_index     = 0;
    realtime    row_start_time;
    logic [1:0] row_code;
    logic       row_hcg       = 1'b0;

    logic       expect_sel     = 1'b0;
    logic       expect_rst     = 1'b1;
    logic       expect_tx      = 1'b1;
    logic       expect_amp_rst = 1'b1;
    logic       expect_shs     = 1'b0;
    logic [1:0] expect_enables = 2'b00;
    logic       expect_busy    = 1'b0;
    logic       expect_dcg     = 1'b1;
    bit         enables_known  = 1'b1;

    function automatic void update_expected_levels();
        if (held_in_reset) begin
            {expect_sel, expect_rst, expect_tx, expect_amp_rst, expect_shs} = 5'b01110;
        end else if (!row_active) begin
            {expect_sel, expect_rst, expect_tx, expect_amp_rst, expect_shs} = 5'b01010;
        end else begin
            expect_sel     = row_clock < release_start(row_hcg);
            expect_rst     = row_clock < SETTLE_START || row_clock >= release_start(row_hcg);
            expect_tx      = (row_clock >= TRANSFER_START && row_clock < AMPLIFY_START)
                             || row_clock >= release_start(row_hcg);
            expect_amp_rst = row_clock < SAMPLE_START || row_clock >= release_start(row_hcg);
            expect_shs     = row_clock == shs_clock(row_hcg);
        end
        expect_dcg  = !(row_active && row_hcg && row_clock >= DCG_FALL
                        && row_clock < release_start(row_hcg));
        expect_busy = row_active;
    endfunction

    // -------------------------------------------------------------------------
    // Photodiode charge
    // -------------------------------------------------------------------------
    // The charge is collected from the end of the last photodiode reset (tx
    // and rst high together) until tx falls at the end of Transfer.
    real     exposure_charge    = 0.0;
    real     transferred_charge = 0.0;
    realtime charge_time        = 0.0;

    function automatic void account_charge();
        exposure_charge += photo_current * ($realtime - charge_time) * 1e-9;
        charge_time      = $realtime;
        if (expect_tx && expect_rst)
            exposure_charge = 0.0;
    endfunction

    task automatic set_photo_current(input real current);
        account_charge();
        photo_current = current;
    endtask

    // -------------------------------------------------------------------------
    // Per-row results
    // -------------------------------------------------------------------------
    logic [1:0] row_code_of [MAX_ROWS];
    bit         row_hcg_of  [MAX_ROWS];
    real        row_charge  [MAX_ROWS];
    real        row_signal  [MAX_ROWS];
    bit         row_sampled [MAX_ROWS];

    // FD's post-reset level in the row's mode
    function automatic real reset_level();
        return row_hcg ? column.fd_reset_hcg : column.fd_reset;
    endfunction

    real expected_fd          = 0.0;
    real expected_sample      = 0.0;
    real reference_out        = 0.0;
    int  samples_checked [2]  = '{0, 0};

    function automatic void end_transfer();
        real fd_transferred;
        transferred_charge = exposure_charge;
        exposure_charge    = 0.0;
        fd_transferred     = column.fd_after_transfer(reset_level(), transferred_charge, !row_hcg);
        expected_fd        = fd_transferred;
        expected_sample    = column.out_reset + model_offset(row_code)
                             + model_gain(row_code)
                               * (column.follower(reset_level()) - column.follower(fd_transferred));
    endfunction

    // -------------------------------------------------------------------------
    // Edges within a row
    // -------------------------------------------------------------------------
    // Every edge after the row's first clock edge is logged as its clock and
    // direction, and the log is compared with the step table when the row ends.
    string edge_log [PINS];

    function automatic string expected_edges(input int pin);
        int release_clock;
        release_clock = release_start(row_hcg);
        case (pin)
            0:       return $sformatf("%0d- ", release_clock);
            1:       return $sformatf("%0d- %0d+ ", SETTLE_START, release_clock);
            2:       return $sformatf("%0d+ %0d- %0d+ ", TRANSFER_START, AMPLIFY_START, release_clock);
            3:       return $sformatf("%0d- %0d+ ", SAMPLE_START, release_clock);
            4:       return $sformatf("%0d+ %0d- ", shs_clock(row_hcg), release_clock);
            8:       if (row_hcg)
                         return $sformatf("%0d- %0d+ ", DCG_FALL, release_clock);
                     else
                         return "";
            default: return "";
        endcase
    endfunction

    function automatic void note_edge(input int pin, input logic level);
        real clocks;
        if (!checking || !row_active || $realtime <= row_start_time)
            return;
        clocks = ($realtime - row_start_time) / PERIOD;
        edge_log[pin] = {edge_log[pin], $sformatf("%0g%s ", clocks,
                         level === 1'b1 ? "+" : level === 1'b0 ? "-" : "x")};
    endfunction

    always @(sel)     note_edge(0, sel);
    always @(rst)     note_edge(1, rst);
    always @(tx)      note_edge(2, tx);
    always @(amp_rst) note_edge(3, amp_rst);
    always @(shs)     note_edge(4, shs);
    always @(en_g2)   note_edge(5, en_g2);
    always @(en_g4)   note_edge(6, en_g4);
    always @(busy)    note_edge(7, busy);
    always @(dcg)     note_edge(8, dcg);

    // -------------------------------------------------------------------------
    // Row bookkeeping
    // -------------------------------------------------------------------------
    function automatic void open_row();
        row_active     = 1'b1;
        row_clock      = 0;
        row_index      = row_count;
        row_count++;
        row_start_time = $realtime;
        row_code       = gain;
        row_hcg        = hcg;
        rows_opened[row_hcg]++;
        expect_enables = decoded_enables(gain);
        enables_known  = 1'b1;
        if (row_index < MAX_ROWS) begin
            row_code_of[row_index] = gain;
            row_hcg_of[row_index]  = hcg;
            row_sampled[row_index] = 1'b0;
        end
        for (int pin = 0; pin < PINS; pin++)
            edge_log[pin] = "";
    endfunction

    function automatic void close_row();
        rows_closed[row_hcg]++;
        for (int pin = 0; pin < PINS; pin++)
            if (edge_log[pin] != expected_edges(pin))
                fail($sformatf("row %0d, %s edges at clocks [%s], expected [%s]",
                               row_index, pin_name(pin), edge_log[pin], expected_edges(pin)));
    endfunction

    always @(posedge clk or negedge rst_n) begin
        bit transfer_on, ready;

        account_charge();
        transfer_on = expect_tx && !expect_rst;

        if (!rst_n) begin
            if (row_active)
                rows_aborted[row_hcg]++;
            row_active     = 1'b0;
            row_clock      = 0;
            held_in_reset  = 1'b1;
            expect_enables = 2'b00;
            enables_known  = 1'b1;
        end else begin
            held_in_reset = 1'b0;
            ready = !row_active || row_clock == row_clocks(row_hcg) - 1;
            if (row_active && ready)
                close_row();
            if (ready && start) begin
                open_row();
            end else if (ready) begin
                row_active    = 1'b0;
                row_clock     = 0;
                enables_known = 1'b0;
            end else begin
                row_clock++;
                if (row_clock == shs_clock(row_hcg))
                    shs_expected[row_hcg]++;
            end
        end

        update_expected_levels();
        if (transfer_on && !expect_tx)
            end_transfer();
    end

    // -------------------------------------------------------------------------
    // Pin levels in the middle of every clock
    // -------------------------------------------------------------------------
    // A mismatch is counted once when it appears, not on every clock it lasts.
    logic [PINS-1:0] mismatched_before = '0;
    bit              pd_fault_before   = 1'b0;

    function automatic string position();
        if (held_in_reset)
            return "sequencer reset";
        if (!row_active)
            return "idle";
        return $sformatf("row %0d clock %0d (%s, %s)", row_index, row_clock,
                         step_name(row_clock, row_hcg), mode_name(row_hcg));
    endfunction

    function automatic void compare_pins();
        logic [PINS-1:0] actual, expected, care, mismatched;
        actual   = {dcg, busy, en_g4, en_g2, shs, amp_rst, tx, rst, sel};
        expected = {expect_dcg, expect_busy, expect_enables[0], expect_enables[1], expect_shs,
                    expect_amp_rst, expect_tx, expect_rst, expect_sel};
        care     = enables_known ? '1 : 9'b1_1001_1111;
        for (int pin = 0; pin < PINS; pin++) begin
            mismatched[pin] = care[pin] && actual[pin] !== expected[pin];
            if (mismatched[pin] && !mismatched_before[pin])
                fail($sformatf("%s is %b, expected %b, in %s",
                               pin_name(pin), actual[pin], expected[pin], position()));
        end
        mismatched_before = mismatched;
    endfunction

    function automatic void check_photodiode_reset();
        bit must_hold, fault;
        must_hold = held_in_reset || (row_active && row_clock >= release_start(row_hcg));
        fault     = must_hold && !(tx === 1'b1 && rst === 1'b1);
        if (fault && !pd_fault_before)
            fail($sformatf("photodiode not held in reset (tx %b, rst %b) in %s", tx, rst, position()));
        pd_fault_before = fault;
    endfunction

    // -------------------------------------------------------------------------
    // Model output in each row
    // -------------------------------------------------------------------------
    // An HCG row whose reference or sample the column has not settled by the
    // planned row timing is counted apart from the failures, once a row: the
    // sequencer is not at fault, and the count is a figure of its own.
    int hcg_unsettled = 0;
    int unsettled_row = -1;

    function automatic void unsettled(input string reason);
        if (unsettled_row != row_index)
            hcg_unsettled++;
        unsettled_row = row_index;
        $display("UNSETTLED at %0.3f ns: %s", $realtime, reason);
    endfunction

    // In an HCG row the levels that carry the column's lag are counted as
    // unsettled reads; in an LCG row they fail. The settled sample is held
    // to the expected one in both.
    function automatic void settling_miss(input string reason);
        if (row_hcg)
            unsettled(reason);
        else
            fail(reason);
    endfunction

    function automatic void check_model();
        real expected, signal;
        if (!row_active)
            return;

        // out in FD reset
        if (row_clock == RESET_READ_CLOCK) begin
            expected = column.out_reset;
            if (magnitude(out - expected) > VOLTAGE_TOLERANCE)
                fail($sformatf("row %0d out %0.6f V with amp_rst high, expected %0.6f V",
                               row_index, out, expected));
        end

        // reference
        if (row_clock == REFERENCE_READ_CLOCK) begin
            reference_out = out;
            expected      = column.out_reset + model_offset(row_code);
            if (magnitude(out - expected) > column.SAMPLE_BAND * model_gain(row_code))
                settling_miss($sformatf("row %0d reference out %0.6f V, expected %0.6f V at code %b",
                                        row_index, out, expected, row_code));
        end

        // FD after transfer
        if (row_clock == fd_read_clock(row_hcg)) begin
            if (magnitude(fd - expected_fd) > VOLTAGE_TOLERANCE)
                fail($sformatf("row %0d FD %0.6f V after transfer, expected %0.6f V for %0.4g C",
                               row_index, fd, expected_fd, transferred_charge));
        end

        // sample
        if (row_clock == shs_clock(row_hcg)) begin
            samples_checked[row_hcg]++;
            signal = sample - reference_out;
            if (magnitude(column.sample_settled - expected_sample) > VOLTAGE_TOLERANCE)
                fail($sformatf("row %0d settled sample %0.6f V, expected %0.6f V for %0.4g C at code %b",
                               row_index, column.sample_settled, expected_sample,
                               transferred_charge, row_code));
            if (magnitude(sample - expected_sample) > column.SAMPLE_BAND * model_gain(row_code))
                settling_miss($sformatf("row %0d sample %0.6f V, expected %0.6f V for %0.4g C at code %b",
                                        row_index, sample, expected_sample, transferred_charge, row_code));
            if (transferred_charge > 0.0 && !(signal > 0.0))
                fail($sformatf("row %0d signal %0.6f V for %0.4g C, expected positive",
                               row_index, signal, transferred_charge));
            if (row_index < MAX_ROWS) begin
                row_charge[row_index]  = transferred_charge;
                row_signal[row_index]  = signal;
                row_sampled[row_index] = 1'b1;
            end
        end
    endfunction

    always @(negedge clk)
        if (checking) begin
            compare_pins();
            check_photodiode_reset();
            check_model();
        end

    // every early sample or moved enable that the model reports
    always @(column.reports)
        if (checking) begin
            if (row_active && row_hcg && column.last_unsettled)
                unsettled($sformatf("column model in %s: %s", position(), column.last_report));
            else
                fail($sformatf("column model in %s: %s", position(), column.last_report));
        end

    // -------------------------------------------------------------------------
    // Monitors on pin events
    // -------------------------------------------------------------------------
    realtime last_clock_edge = -1.0;
    realtime last_reset_edge = -1.0;
    realtime amp_rst_rose    = -1.0;
    int      sel_rises  [2]  = '{0, 0};
    int      shs_pulses [2]  = '{0, 0};

    always @(posedge clk)     last_clock_edge = $realtime;
    always @(negedge rst_n)   last_reset_edge = $realtime;
    always @(posedge amp_rst) amp_rst_rose    = $realtime;

    always @(posedge sel) if (checking) sel_rises[row_active && row_hcg]++;
    always @(posedge shs) if (checking) shs_pulses[row_active && row_hcg]++;

    // outputs move only on a clock edge or on reset
    always @(sel or rst or tx or dcg or amp_rst or shs or en_g2 or en_g4 or busy)
        if (checking && $realtime != last_clock_edge && $realtime != last_reset_edge)
            fail($sformatf("output changed between clock edges in %s", position()));

    // tx low from the start of a row until Transfer
    always @(posedge tx)
        if (checking && !held_in_reset
            && !(row_active && (row_clock == TRANSFER_START || row_clock == release_start(row_hcg))))
            fail($sformatf("tx rose in %s", position()));

    // The enables may change only while amp_rst is already high. A sequencer
    // reset is the one exception, since it forces both at the same instant.
    always @(en_g2 or en_g4)
        if (checking) begin
            realtime changed;
            changed = $realtime;
            #0.001;
            if (amp_rst !== 1'b1)
                fail($sformatf("enables changed to %b%b with amp_rst %b in %s",
                               en_g2, en_g4, amp_rst, position()));
            else if (amp_rst_rose == changed && changed != last_reset_edge)
                fail($sformatf("enables changed as amp_rst rose in %s", position()));
        end

    // reset levels at once after rst_n falls
    always @(negedge rst_n)
        if (checking) begin
            #0.001;
            if ({sel, rst, tx, dcg, amp_rst, shs, en_g2, en_g4, busy} !== 9'b0111_10000)
                fail($sformatf("pins sel rst tx dcg amp_rst shs en_g2 en_g4 busy are %b after rst_n fell, expected 011110000",
                               {sel, rst, tx, dcg, amp_rst, shs, en_g2, en_g4, busy}));
        end

    // dcg against rst. DG opens exactly two clocks before RST, while rst is
    // still high, and closes only as rst rises or the sequencer is reset, so
    // FD is reset through DG in every row.
    realtime dcg_fell = -1.0;
    realtime rst_rose = -1.0;

    always @(posedge rst) rst_rose = $realtime;

    always @(negedge dcg)
        if (checking) begin
            dcg_fell = $realtime;
            #0.001;
            if (rst !== 1'b1)
                fail($sformatf("dcg fell with rst %b in %s", rst, position()));
        end

    always @(negedge rst)
        if (checking && row_active) begin
            realtime fell;
            fell = $realtime;
            #0.001;
            if (row_hcg && !(dcg === 1'b0 && fell - dcg_fell == 2.0 * PERIOD))
                fail($sformatf("rst fell %0.1f ns after dcg (dcg %b), expected %0.1f ns, in %s",
                               fell - dcg_fell, dcg, 2.0 * PERIOD, position()));
            else if (!row_hcg && dcg !== 1'b1)
                fail($sformatf("rst fell with dcg %b in %s", dcg, position()));
        end

    always @(posedge dcg)
        if (checking) begin
            realtime rose;
            rose = $realtime;
            #0.001;
            if (rst !== 1'b1 || (rose != rst_rose && rose != last_reset_edge))
                fail($sformatf("dcg rose without rst rising in %s", position()));
        end

    // -------------------------------------------------------------------------
    // Gain ratio
    // -------------------------------------------------------------------------
    // Rows with the same charge and mode are compared with the first gain-1
    // row among them, so a wrong gain or a factor of 2 shows up
    // independently of the model's own equations.
    task automatic check_gain_ratios(input int first, input int last);
        int reference, compared;
        real ratio;
        reference = -1;
        compared  = 0;
        for (int row = first; row <= last; row++)
            if (reference < 0 && row_sampled[row] && row_code_of[row] == 2'b00)
                reference = row;
        for (int row = first; row <= last; row++)
            if (row_hcg_of[row] != row_hcg_of[first])
                fail($sformatf("rows %0d to %0d mix the two modes", first, last));
        if (reference < 0 || !(row_signal[reference] > 0.0)) begin
            fail($sformatf("rows %0d to %0d hold no gain-1 row with a positive signal", first, last));
            return;
        end
        for (int row = first; row <= last; row++) begin
            if (row == reference || !row_sampled[row])
                continue;
            if (magnitude(row_charge[row] - row_charge[reference]) > 1e-6 * row_charge[reference]) begin
                fail($sformatf("rows %0d and %0d hold different charges", reference, row));
                continue;
            end
            ratio = row_signal[row] / row_signal[reference];
            if (magnitude(ratio / nominal_gain(row_code_of[row]) - 1.0) > RATIO_TOLERANCE)
                fail($sformatf("row %0d at code %b gives %0.4f times the gain-1 signal, expected %0d",
                               row, row_code_of[row], ratio, nominal_gain(row_code_of[row])));
            compared++;
        end
        if (compared < 3)
            fail($sformatf("gain ratio compared %0d rows, expected at least 3", compared));
    endtask

    // An HCG row and an LCG row with the same charge and code: the signal
    // grows by the ratio of the two C_FD at the top of the swing, to 20 %.
    // A dcg that does not act gives a ratio of 1.
    task automatic check_mode_ratio(input int lcg_row, input int hcg_row);
        real ratio, expected;
        if (!(row_sampled[lcg_row] && row_sampled[hcg_row] && !row_hcg_of[lcg_row] && row_hcg_of[hcg_row]
              && row_code_of[lcg_row] == row_code_of[hcg_row] && row_signal[lcg_row] > 0.0)) begin
            fail($sformatf("rows %0d and %0d are not an LCG and an HCG row of one code", lcg_row, hcg_row));
            return;
        end
        if (magnitude(row_charge[hcg_row] - row_charge[lcg_row]) > 1e-6 * row_charge[lcg_row]) begin
            fail($sformatf("rows %0d and %0d hold different charges", lcg_row, hcg_row));
            return;
        end
        ratio    = row_signal[hcg_row] / row_signal[lcg_row];
        expected = column.c_fd_of(column.fd_reset, 1'b1) / column.c_fd_of(column.fd_reset_hcg, 1'b0);
        if (magnitude(ratio / expected - 1.0) > 0.2)
            fail($sformatf("HCG row %0d gives %0.3f times the signal of LCG row %0d, expected about %0.3f",
                           hcg_row, ratio, lcg_row, expected));
    endtask

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------
    task automatic wait_clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Waits for the middle of the given clock of a row, or returns at once
    // when called there, so that adjacent clocks can be visited in turn.
    task automatic wait_row_clock(input int clock);
        while (!(row_active && row_clock == clock)) @(negedge clk);
    endtask

    // Clocks at which the stimulus moves an input: one or more in each step,
    // both sides of dcg's fall on request, and the clocks at which an LCG
    // row samples and releases, which lie in Amplify in an HCG row. The list
    // ends with -1.
    function automatic int step_clock(input logic high_gain, input bit around_dcg_fall,
                                      input int index);
        int candidates [11];
        int kept, last;
        candidates = '{10, DCG_FALL - 1, DCG_FALL, 50, 75, 90, 110,
                       AMPLIFY_START + AMPLIFY_CLOCKS - 1, AMPLIFY_START + AMPLIFY_CLOCKS,
                       shs_clock(high_gain), release_start(high_gain) + 10};
        kept = 0;
        last = -1;
        for (int k = 0; k < 11; k++)
            if (candidates[k] > last && (around_dcg_fall || (k != 1 && k != 2))) begin
                if (kept == index)
                    return candidates[k];
                kept++;
                last = candidates[k];
            end
        return -1;
    endfunction

    // One row from a one-clock start pulse, with the code, the mode and the
    // light changed during it and during the idle clocks after it.
    task automatic single_row(input logic [1:0] code, input logic mode, input real current);
        @(negedge clk);
        gain  = code;
        hcg   = mode;
        start = 1'b1;
        set_photo_current(current);
        @(negedge clk);
        start = 1'b0;
        gain  = ~code;
        hcg   = ~mode;
        wait_row_clock(SETTLE_START + 10);
        set_photo_current(current * 1.5);
        wait_row_clock(row_clocks(mode) - 1);
        wait_clocks(3);
        gain = code;
        hcg  = mode;
        set_photo_current(current);
        wait_clocks(4);
    endtask

    // Rows back to back with start held high. The code and the mode are
    // changed in every step of each row, the mode also on both sides of
    // dcg's fall, and both are set to the next row's in Release.
    task automatic back_to_back(input logic [11:0] codes, input logic [5:0] modes, input int count,
                                input real current);
        @(negedge clk);
        set_photo_current(current);
        gain  = codes[1:0];
        hcg   = modes[0];
        start = 1'b1;
        for (int row = 0; row < count; row++) begin
            for (int step = 0; step_clock(modes[row], 1'b1, step) >= 0; step++) begin
                wait_row_clock(step_clock(modes[row], 1'b1, step));
                gain = codes[2 * row +: 2] + 2'(step + 1);
                hcg  = modes[row] ^ step[0] ^ 1'b1;
            end
            wait_row_clock(row_clocks(modes[row]) - 5);
            if (row + 1 < count) begin
                gain = codes[2 * (row + 1) +: 2];
                hcg  = modes[row + 1];
            end else
                start = 1'b0;
            wait_row_clock(row_clocks(modes[row]) - 1);
        end
        wait_clocks(5);
    endtask

    // A row with start pulses in each step, then a start in its last clock
    // alone, then a row with start high from its first step into Release.
    task automatic start_during_row(input logic mode);
        @(negedge clk);
        gain  = 2'b01;
        hcg   = mode;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int step = 0; step_clock(mode, 1'b0, step) >= 0; step++) begin
            wait_row_clock(step_clock(mode, 1'b0, step));
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
        end
        wait_row_clock(row_clocks(mode) - 1);
        gain  = 2'b10;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_row_clock(5);
        start = 1'b1;
        wait_row_clock(release_start(mode) + 10);
        start = 1'b0;
        wait_row_clock(row_clocks(mode) - 1);
        wait_clocks(5);
    endtask

    // A sequencer reset in the middle of the given clock of a row, held for
    // some clocks with start high and the code changing.
    task automatic reset_in_row(input int clock, input logic [1:0] code, input logic mode,
                                input bit start_after);
        @(negedge clk);
        gain  = code;
        hcg   = mode;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_row_clock(clock);
        #(PERIOD / 5.0) rst_n = 1'b0;
        start = 1'b1;
        repeat (4) begin
            @(negedge clk);
            gain = gain + 2'd1;
            hcg  = ~hcg;
        end
        @(negedge clk);
        gain  = code;
        hcg   = mode;
        start = start_after;
        rst_n = 1'b1;
        if (start_after) begin
            @(negedge clk);
            start = 1'b0;
            wait_row_clock(row_clocks(mode) - 1);
        end
        wait_clocks(5);
    endtask

    // -------------------------------------------------------------------------
    // Scenario
    // -------------------------------------------------------------------------
    initial begin
        int first;

        if (!(column.gain1 > 0.0) || !(column.gain4 > column.gain1))
            fail($sformatf("model gains %0.4f and %0.4f cannot be checked", column.gain1, column.gain4));
        if (row_clocks(1'b0) != LCG_ROW_CLOCKS || row_clocks(1'b1) != HCG_ROW_CLOCKS)
            fail($sformatf("step table gives rows of %0d and %0d clocks, expected %0d and %0d",
                           row_clocks(1'b0), row_clocks(1'b1), LCG_ROW_CLOCKS, HCG_ROW_CLOCKS));

        // reset with start high
        #5 rst_n = 1'b0;
        #1 checking = 1'b1;
        start = 1'b1;
        gain  = 2'b10;
        wait_clocks(4);
        start = 1'b0;
        rst_n = 1'b1;
        wait_clocks(6);

        // every code, one row each
        single_row(2'b00, 1'b0, 0.0);
        single_row(2'b00, 1'b0, 150e-12);
        single_row(2'b01, 1'b0, 100e-12);
        single_row(2'b10, 1'b0, 60e-12);
        single_row(2'b11, 1'b0, 200e-12);

        // every code in HCG, one row each, at a sixth of the light
        single_row(2'b00, 1'b1, 0.0);
        single_row(2'b00, 1'b1, 40e-12);
        single_row(2'b01, 1'b1, 30e-12);
        single_row(2'b10, 1'b1, 15e-12);
        single_row(2'b11, 1'b1, 40e-12);

        // back to back, same charge in each row, in each mode
        first = row_count;
        back_to_back({2'b00, 2'b11, 2'b01, 2'b10, 2'b00, 2'b00}, 6'b000000, 6, 100e-12);
        check_gain_ratios(first + 1, first + 5);
        first = row_count;
        back_to_back({2'b00, 2'b11, 2'b01, 2'b10, 2'b00, 2'b00}, 6'b111111, 6, 12e-12);
        check_gain_ratios(first + 1, first + 5);

        // the mode changing between rows back to back, rows 0 to 5 in LCG,
        // HCG, HCG, LCG, LCG and HCG at gain 4
        first = row_count;
        back_to_back({6{2'b10}}, 6'b100110, 6, 12e-12);
        check_mode_ratio(first + 3, first + 1);
        check_mode_ratio(first + 4, first + 5);

        // starts while busy, in each mode
        set_photo_current(80e-12);
        start_during_row(1'b0);
        set_photo_current(12e-12);
        start_during_row(1'b1);

        // sequencer reset in each part of a row
        set_photo_current(120e-12);
        reset_in_row(20, 2'b10, 1'b0, 1'b1);
        reset_in_row(TRANSFER_START + 5, 2'b01, 1'b0, 1'b1);
        reset_in_row(shs_clock(1'b0), 2'b10, 1'b0, 1'b0);
        reset_in_row(release_start(1'b0) + 10, 2'b11, 1'b0, 1'b1);

        // and in an HCG row with dcg low: in Column settles, in the first
        // Amplify clock past an LCG row's, at shs and in Release
        set_photo_current(15e-12);
        reset_in_row(SETTLE_START + 10, 2'b10, 1'b1, 1'b1);
        reset_in_row(AMPLIFY_START + AMPLIFY_CLOCKS, 2'b01, 1'b1, 1'b1);
        reset_in_row(shs_clock(1'b1), 2'b10, 1'b1, 1'b0);
        reset_in_row(release_start(1'b1) + 10, 2'b11, 1'b1, 1'b1);

        // code 11 straight after reset
        set_photo_current(50e-12);
        single_row(2'b11, 1'b0, 50e-12);
        wait_clocks(10);

        // totals in each mode
        for (int mode = 0; mode < 2; mode++) begin
            int closed, aborted;
            closed  = mode ? HCG_ROWS_CLOSED : LCG_ROWS_CLOSED;
            aborted = mode ? HCG_ROWS_ABORTED : LCG_ROWS_ABORTED;
            if (sel_rises[mode] != rows_opened[mode])
                fail($sformatf("sel rose %0d times for %0d %s rows",
                               sel_rises[mode], rows_opened[mode], mode_name(mode)));
            if (shs_pulses[mode] != shs_expected[mode])
                fail($sformatf("shs pulsed %0d times in %s rows, expected %0d",
                               shs_pulses[mode], mode_name(mode), shs_expected[mode]));
            if (samples_checked[mode] != shs_expected[mode])
                fail($sformatf("%0d samples checked in %s rows, expected %0d",
                               samples_checked[mode], mode_name(mode), shs_expected[mode]));
            if (rows_closed[mode] != closed || rows_aborted[mode] != aborted)
                fail($sformatf("%0d %s rows completed and %0d aborted, expected %0d and %0d",
                               rows_closed[mode], mode_name(mode), rows_aborted[mode], closed, aborted));
        end

        for (int mode = 0; mode < 2; mode++)
            $display("%s rows completed %0d, aborted %0d, samples checked %0d", mode_name(mode),
                     rows_closed[mode], rows_aborted[mode], samples_checked[mode]);
        $display("hcg_unsettled_rows = %0d", hcg_unsettled);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A stalled scenario ends without a figure line, so the run fails.
    initial begin
        #(PERIOD * 20000.0);
        fail("scenario did not finish");
        $finish(0);
    end

endmodule
