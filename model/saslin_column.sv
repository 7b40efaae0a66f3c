`timescale 1ns/1ps
// =============================================================================
// saslin_column.sv   real-number model of the pixel column
// =============================================================================
// The floating diffusion follows the capacitance sum and the follower gain of
// "Linearity analysis of a CMOS image sensor" (Table 1, equations 12 to 16).
// The follower's bulk is on its source, so its gain has no body term. A
// transfer leaves part of the charge on pd, by a law read from a transient
// of the pixel with its row line drivers. dcg high joins fdx and its
// capacitor to FD through DG (low conversion gain, LCG); dcg low leaves FD
// alone (high conversion gain, HCG). Every coefficient is read from a
// parameter file written by the model bench from block runs at one corner,
// named by the plusarg +saslin_column=FILE (saslin_column.params by
// default).
//
// The column and the amplifier settle as first-order lags, and FD, the column
// and the output stop at the levels that the block runs reach when the pixel
// is overexposed. A sample taken before the row has settled, and a gain enable
// that moves while the summing node holds its charge, are reported with
// $error and counted in reports.

module saslin_column (
    input  logic rst,
    input  logic tx,
    input  logic sel,
    input  logic dcg,
    input  logic amp_rst,
    input  logic shs,
    input  logic en_g2,
    input  logic en_g4,
    input  real  photo_current,
    output real  fd,
    output real  col,
    output real  out,
    output real  sample
);

    // -------------------------------------------------------------------------
    // Parameters of the corner
    // -------------------------------------------------------------------------
    function automatic real parameter_value(input string name);
        integer file, fields;
        string path, line, key, rest;
        real value, result;
        bit found;

        if (!$value$plusargs("saslin_column=%s", path))
            path = "saslin_column.params";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "saslin_column: cannot open %s", path);
        found = 0;
        while ($fgets(line, file) > 0) begin
            key = "";
            fields = $sscanf(line, "%s = %f%s", key, value, rest);
            if (key == name) begin
                if (fields != 2)
                    $fatal(1, "saslin_column: %s gives %s as '%s'", path, name, line);
                if (found)
                    $fatal(1, "saslin_column: %s gives %s twice", path, name);
                result = value;
                found  = 1;
            end
        end
        $fclose(file);
        if (!found)
            $fatal(1, "saslin_column: %s holds no %s", path, name);
        return result;
    endfunction

    real vrst             = parameter_value("vrst");
    real vref             = parameter_value("vref");
    real vdcg             = parameter_value("vdcg");
    real c_sf_gate        = parameter_value("c_sf_gate");
    real phi_bottom       = parameter_value("phi_bottom");
    real m_bottom         = parameter_value("m_bottom");
    real phi_side         = parameter_value("phi_side");
    real m_side           = parameter_value("m_side");
    real c_fd             = parameter_value("c_fd");
    real cj_fd_bottom     = parameter_value("cj_fd_bottom");
    real cj_fd_side       = parameter_value("cj_fd_side");
    real c_fdx            = parameter_value("c_fdx");
    real cj_fdx_bottom    = parameter_value("cj_fdx_bottom");
    real cj_fdx_side      = parameter_value("cj_fdx_side");
    real cj_cor           = parameter_value("cj_cor");
    real phi_cor          = parameter_value("phi_cor");
    real m_cor            = parameter_value("m_cor");
    real sf_a             = parameter_value("sf_a");
    real sf_lambda        = parameter_value("sf_lambda");
    real sf_vsd0          = parameter_value("sf_vsd0");
    real sf_vsd1          = parameter_value("sf_vsd1");
    real col_reset        = parameter_value("col_reset");
    real col_deselected   = parameter_value("col_deselected");
    real out_reset        = parameter_value("out_reset");
    real out_low          = parameter_value("out_low");
    real out_high         = parameter_value("out_high");
    real gain1            = parameter_value("gain1");
    real offset1          = parameter_value("offset1");
    real gain2            = parameter_value("gain2");
    real offset2          = parameter_value("offset2");
    real gain4            = parameter_value("gain4");
    real offset4          = parameter_value("offset4");

    // levels and lags of each mode's row
    real fd_reset         = parameter_value("fd_reset");
    real fd_reset_hcg     = parameter_value("fd_reset_hcg");
    real fd_floor         = parameter_value("fd_floor");
    real fd_floor_hcg     = parameter_value("fd_floor_hcg");
    real col_floor        = parameter_value("col_floor");
    real col_floor_hcg    = parameter_value("col_floor_hcg");
    real rst_lag          = parameter_value("rst_lag");
    real rst_lag_hcg      = parameter_value("rst_lag_hcg");
    real tx_lag           = parameter_value("tx_lag");
    real tx_lag_hcg       = parameter_value("tx_lag_hcg");
    real tx_lag_slope     = parameter_value("tx_lag_slope");
    real tx_lag_slope_hcg = parameter_value("tx_lag_slope_hcg");

    // charge that a transfer leaves off FD, in each mode
    real kept_offset      = parameter_value("kept_offset");
    real kept_offset_hcg  = parameter_value("kept_offset_hcg");
    real kept_slope       = parameter_value("kept_slope");
    real kept_slope_hcg   = parameter_value("kept_slope_hcg");
    real kept_curve       = parameter_value("kept_curve");
    real kept_curve_hcg   = parameter_value("kept_curve_hcg");

    // times in ns, the unit of this module
    real rst_off          = 1e9 * parameter_value("rst_off");
    real tx_off           = 1e9 * parameter_value("tx_off");
    real rst_half         = 1e9 * parameter_value("rst_half");
    real dcg_half         = 1e9 * parameter_value("dcg_half");
    real tau_column       = 1e9 * parameter_value("tau_column");
    real tau_column_hcg   = 1e9 * parameter_value("tau_column_hcg");
    real tau_amp          = 1e9 * parameter_value("tau_amp");

    function automatic real of_mode(input bit high_gain, input real lcg, input real hcg);
        return high_gain ? hcg : lcg;
    endfunction

    // A sample further than this from its settled level, referred to the
    // column through the gain, is reported: 0.1 % of the 0.8 V FD swing. The
    // column's lag at shs is the same at every gain, so a band at the output
    // would report the planned row timing at gain 4 and ss_hot.
    localparam real SAMPLE_BAND = 0.8e-3;

    // -------------------------------------------------------------------------
    // Follower gain, equation 14 without the body term
    // -------------------------------------------------------------------------
    function automatic real follower_gain(input real v_fd);
        real v_sd;
        v_sd = sf_vsd0 + sf_vsd1 * v_fd;
        return 1.0 / (1.0 + sf_a / $sqrt(1.0 + sf_lambda * v_sd));
    endfunction

    // -------------------------------------------------------------------------
    // FD capacitance, Table 1 and equation 12
    // -------------------------------------------------------------------------
    // c_fd holds FD's wiring and the TX, DG and follower gate-drain overlaps,
    // c_fdx the cap_cmim, fdx's wiring and the RST overlap, with DG's channel
    // while it is on. c_sf_gate is the follower's gate-source channel and
    // overlap capacitance, bootstrapped by its own gain. The correction
    // junction is p+ on FD in a well on vdcg, so its reverse bias falls as FD
    // rises.
    function automatic real c_junction(input real cj, input real phi, input real m, input real v_reverse);
        return cj * (1.0 + v_reverse / phi) ** (-m);
    endfunction

    function automatic real c_correction(input real v_fd);
        return c_junction(cj_cor, phi_cor, m_cor, vdcg - v_fd);
    endfunction

    function automatic real c_fd_alone(input real v_fd);
        return c_fd
               + c_junction(cj_fd_bottom, phi_bottom, m_bottom, v_fd)
               + c_junction(cj_fd_side, phi_side, m_side, v_fd)
               + c_correction(v_fd)
               + c_sf_gate * (1.0 - follower_gain(v_fd));
    endfunction

    function automatic real c_fdx_alone(input real v_fdx);
        return c_fdx
               + c_junction(cj_fdx_bottom, phi_bottom, m_bottom, v_fdx)
               + c_junction(cj_fdx_side, phi_side, m_side, v_fdx);
    endfunction

    // C_FD with fdx joined through DG (LCG) or not (HCG)
    function automatic real c_fd_of(input real v_fd, input bit joined);
        return joined ? c_fd_alone(v_fd) + c_fdx_alone(v_fd) : c_fd_alone(v_fd);
    endfunction

    // -------------------------------------------------------------------------
    // Integrals over FD, Simpson's rule
    // -------------------------------------------------------------------------
    typedef enum {FD_ALONE, FD_JOINED, FDX_ALONE, FOLLOWER_GAIN} integrand_t;

    function automatic real integrand(input integrand_t which, input real v);
        case (which)
            FD_ALONE:  return c_fd_alone(v);
            FD_JOINED: return c_fd_alone(v) + c_fdx_alone(v);
            FDX_ALONE: return c_fdx_alone(v);
            default:   return follower_gain(v);
        endcase
    endfunction

    function automatic real integral(input integrand_t which, input real v_low, input real v_high);
        localparam int STEPS = 64;
        real step, sum;
        step = (v_high - v_low) / STEPS;
        sum  = integrand(which, v_low) + integrand(which, v_high);
        for (int k = 1; k < STEPS; k++)
            sum += (k % 2 ? 4.0 : 2.0) * integrand(which, v_low + k * step);
        return sum * step / 3.0;
    endfunction

    // Charge that takes FD from v_high down to v_low.
    function automatic real fd_charge(input real v_low, input real v_high, input bit joined);
        return integral(joined ? FD_JOINED : FD_ALONE, v_low, v_high);
    endfunction

    // FD after a charge q arrives at level v_start, by Newton steps. FD stops
    // at the mode's floor, where the photodiode and FD stop taking charge, so
    // the junction terms are never evaluated below it.
    function automatic real fd_after(input real v_start, input real q, input bit joined);
        real v, floor;
        floor = of_mode(!joined, fd_floor, fd_floor_hcg);
        if (q >= fd_charge(floor, v_start, joined))
            return floor;
        v = v_start - q / c_fd_of(v_start, joined);
        for (int k = 0; k < 20; k++) begin
            if (v < floor)
                v = floor;
            v = v + (fd_charge(v, v_start, joined) - q) / c_fd_of(v, joined);
        end
        return v < floor ? floor : v;
    endfunction

    // -------------------------------------------------------------------------
    // Transfer from pd
    // -------------------------------------------------------------------------
    // pd and TX's channel join FD while tx is high. When TX goes off, pd
    // keeps part of the charge, set by where FD ends, and gives FD some of
    // its own when there is none, so FD falls in a dark row too. The charge
    // left off FD is measured from pd's reset, against FD's level after the
    // transfer, x below the mode's reset level.
    function automatic real kept_charge(input real v_fd, input bit joined);
        real x;
        x = of_mode(!joined, fd_reset, fd_reset_hcg) - v_fd;
        return of_mode(!joined, kept_offset, kept_offset_hcg)
               + of_mode(!joined, kept_slope, kept_slope_hcg) * x
               + of_mode(!joined, kept_curve, kept_curve_hcg) * x * x;
    endfunction

    // its change per volt of FD's fall
    function automatic real kept_rate(input real v_fd, input bit joined);
        return of_mode(!joined, kept_slope, kept_slope_hcg)
               + 2.0 * of_mode(!joined, kept_curve, kept_curve_hcg)
                 * (of_mode(!joined, fd_reset, fd_reset_hcg) - v_fd);
    endfunction

    // FD after a charge q leaves pd, from v_start, by Newton steps on
    //   fd_charge(v, v_start) + kept_charge(v) - held = q
    // held is what pd kept at its last transfer since its reset. FD stops at
    // the mode's floor, as in fd_after.
    function automatic real fd_after_transfer(input real v_start, input real q, input bit joined,
                                              input real held = 0.0);
        real v, floor;
        floor = of_mode(!joined, fd_floor, fd_floor_hcg);
        if (q >= fd_charge(floor, v_start, joined) + kept_charge(floor, joined) - held)
            return floor;
        v = v_start - (q + held - kept_charge(v_start, joined))
                      / (c_fd_of(v_start, joined) + kept_rate(v_start, joined));
        for (int k = 0; k < 20; k++) begin
            if (v < floor)
                v = floor;
            v = v + (fd_charge(v, v_start, joined) + kept_charge(v, joined) - held - q)
                    / (c_fd_of(v, joined) + kept_rate(v, joined));
        end
        return v < floor ? floor : v;
    endfunction

    // The level that FD and fdx share once DG joins them, by Newton steps on
    // the charge that the two nodes hold together.
    function automatic real joined_level(input real v_fd, input real v_fdx);
        real v, moved;
        v = (c_fd_alone(v_fd) * v_fd + c_fdx_alone(v_fdx) * v_fdx)
            / (c_fd_alone(v_fd) + c_fdx_alone(v_fdx));
        for (int k = 0; k < 20; k++) begin
            moved = integral(FD_ALONE, v, v_fd) + integral(FDX_ALONE, v, v_fdx);
            v = v + moved / c_fd_of(v, 1'b1);
        end
        return v;
    endfunction

    // -------------------------------------------------------------------------
    // Mode
    // -------------------------------------------------------------------------
    // joined follows DG. The column's time constant is the mode's, since in
    // HCG the follower's bootstrapped gate capacitance outweighs FD's own.
    bit  joined      = 1'b1;
    real column_tau  = 0.0;

    // -------------------------------------------------------------------------
    // Column, the integral of the follower gain from the reset level
    // -------------------------------------------------------------------------
    function automatic real follower(input real v_fd);
        return col_reset - integral(FOLLOWER_GAIN, v_fd, fd_reset);
    endfunction

    function automatic real column_level(input real v_fd);
        real level, floor;
        level = follower(v_fd);
        floor = of_mode(!joined, col_floor, col_floor_hcg);
        return level < floor ? floor : level;
    endfunction

    // -------------------------------------------------------------------------
    // Amplifier input units
    // -------------------------------------------------------------------------
    // Unit 0 (in1) is always on the column, unit 1 (in2) with en_g2 and unit 2
    // (the two in4) with en_g4. A unit that is off is parked on vref.
    function automatic real unit_gain(input int unit);
        case (unit)
            0:       return gain1;
            1:       return gain2 - gain1;
            default: return gain4 - gain2;
        endcase
    endfunction

    function automatic bit unit_on(input int unit, input logic g2, input logic g4);
        case (unit)
            0:       return 1'b1;
            1:       return g2 === 1'b1;
            default: return g4 === 1'b1;
        endcase
    endfunction

    function automatic real setting_offset(input logic g2, input logic g4);
        return g4 === 1'b1 ? offset4 : g2 === 1'b1 ? offset2 : offset1;
    endfunction

    function automatic real clip(input real v, input real low, input real high);
        return v < low ? low : v > high ? high : v;
    endfunction

    function automatic real magnitude(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    // -------------------------------------------------------------------------
    // Reports
    // -------------------------------------------------------------------------
    // A report that the column or the output had not settled to the band
    // when amp_rst fell or shs sampled is marked unsettled, apart from
    // reports of a command that came too early or moved.
    int    reports = 0;
    string last_report = "";
    bit    last_unsettled = 1'b0;

    function automatic void report(input string message, input bit unsettled = 1'b0);
        last_report    = message;
        last_unsettled = unsettled;
        reports++;
        $error("saslin_column: %s", message);
    endfunction

    // -------------------------------------------------------------------------
    // Photodiode
    // -------------------------------------------------------------------------
    // pd integrates photo_current while tx is low. tx high with rst high
    // holds it in reset; tx high with rst low moves its charge to FD, less
    // what pd keeps.
    real     pd_charge = 0.0;
    real     pd_kept   = 0.0;
    real     held_current = 0.0;
    realtime last_time = 0;

    function automatic void integrate();
        pd_charge += held_current * ($realtime - last_time) * 1e-9;
        last_time  = $realtime;
        if (photo_current == photo_current && photo_current > -1e3 && photo_current < 1e3)
            held_current = photo_current;
        else begin
            held_current = 0.0;
            report($sformatf("photo_current %g is not a current, taken as 0", photo_current));
        end
    endfunction

    // -------------------------------------------------------------------------
    // Column and amplifier state
    // -------------------------------------------------------------------------
    // Both are first-order lags, evaluated in closed form from the instant
    // since. The column moves from col_level towards col_target with
    // tau_column. The output moves from out_level towards the drive with
    // tau_amp, and the drive follows the column:
    //   drive(t) = drive_level + drive_decay exp(-(t - since) / tau_column)
    realtime since       = 0;
    real     col_level   = 0.0;
    real     col_target  = 0.0;
    real     out_level   = 0.0;
    real     drive_level = 0.0;
    real     drive_decay = 0.0;

    function automatic real decay(input real tau, input realtime t);
        return $exp(-(t - since) / tau);
    endfunction

    function automatic real column_at(input realtime t);
        return col_target + (col_level - col_target) * decay(column_tau, t);
    endfunction

    function automatic real output_at(input realtime t);
        real share;
        share = drive_decay * column_tau / (column_tau - tau_amp);
        return drive_level + share * decay(column_tau, t)
               + (out_level - drive_level - share) * decay(tau_amp, t);
    endfunction

    function automatic void move_to(input realtime t);
        real column_now, out_now, fall;
        column_now  = column_at(t);
        out_now     = output_at(t);
        fall        = decay(column_tau, t);
        col_level   = column_now;
        out_level   = out_now;
        drive_decay = drive_decay * fall;
        since       = t;
    endfunction

    // -------------------------------------------------------------------------
    // Row lines
    // -------------------------------------------------------------------------
    // From its fall command until the line is off (rst_off, tx_off), and for
    // tx while it is high, the column is held above its level by the lag that
    // the row run of the mode measures when the line goes off. It then
    // settles from there.
    bit      rst_falling = 1'b0;
    bit      tx_falling  = 1'b0;
    int      rst_falls   = 0;
    int      tx_falls    = 0;
    realtime rst_fall    = 0;
    realtime tx_fall     = 0;

    function automatic real column_target();
        real level, swing;
        if (sel !== 1'b1)
            return col_deselected;
        level = column_level(fd);
        swing = column_level(of_mode(!joined, fd_reset, fd_reset_hcg)) - level;
        if (rst_falling)
            level += of_mode(!joined, rst_lag, rst_lag_hcg);
        if (tx === 1'b1 || tx_falling)
            level += of_mode(!joined, tx_lag, tx_lag_hcg)
                     + of_mode(!joined, tx_lag_slope, tx_lag_slope_hcg) * swing;
        return level;
    endfunction

    // -------------------------------------------------------------------------
    // Summing node
    // -------------------------------------------------------------------------
    // When amp_rst falls each input unit keeps the plate level it had, so an
    // enable that moves later puts its unit's C (col - vref) onto the summing
    // node, as the switches do.
    bit      amplifying = 1'b0;
    logic    held_g2, held_g4;
    real     held_offset;
    real     held_plate [3];
    real     settled_plate [3];
    realtime release_time = 0;

    function automatic real settled_column();
        return sel === 1'b1 ? column_level(fd) : col_deselected;
    endfunction

    function automatic real drive_for(input real column);
        real level;
        if (!amplifying)
            return out_reset;
        level = out_reset + held_offset;
        for (int unit = 0; unit < 3; unit++)
            level += unit_gain(unit)
                     * (held_plate[unit] - (unit_on(unit, en_g2, en_g4) ? column : vref));
        return level;
    endfunction

    function automatic void retarget();
        col_target  = column_target();
        drive_level = drive_for(col_target);
        drive_decay = drive_for(col_level) - drive_level;
    endfunction

    function automatic real held_gain();
        real total;
        total = 0.0;
        for (int unit = 0; unit < 3; unit++)
            if (unit_on(unit, held_g2, held_g4))
                total += unit_gain(unit);
        return total;
    endfunction

    function automatic void hold();
        amplifying   = 1'b1;
        release_time = $realtime;
        held_g2      = en_g2;
        held_g4      = en_g4;
        held_offset  = setting_offset(en_g2, en_g4);
        for (int unit = 0; unit < 3; unit++) begin
            held_plate[unit]    = unit_on(unit, en_g2, en_g4) ? col_level : vref;
            settled_plate[unit] = unit_on(unit, en_g2, en_g4) ? settled_column() : vref;
        end

        if (rst_falling)
            report($sformatf("amp_rst fell %0.1f ns after the rst fall command, before the rst line is off (%0.1f ns)",
                             $realtime - rst_fall, rst_off));
        else if (sel === 1'b1 && magnitude(col_level - col_target) > SAMPLE_BAND)
            report($sformatf("amp_rst fell with the column %0.3f mV from its level",
                             1e3 * (col_level - col_target)), 1'b1);
    endfunction

    // -------------------------------------------------------------------------
    // Ports
    // -------------------------------------------------------------------------
    bit  settling = 1'b0;
    real refresh;

    function automatic void drive_ports();
        col = col_level;
        out = clip(out_level, out_low, out_high);
        settling = rst_falling || tx_falling
                   || magnitude(col_level - col_target) > 1e-7
                   || magnitude(out_level - drive_level) > 1e-7;
    endfunction

    // What the sample would be had every step of the row settled, the
    // reference included.
    real sample_settled = 0.0;

    function automatic real settled_output();
        real level, column;
        if (!amplifying)
            return out_reset;
        column = settled_column();
        level  = out_reset + held_offset;
        for (int unit = 0; unit < 3; unit++)
            level += unit_gain(unit)
                     * (settled_plate[unit] - (unit_on(unit, en_g2, en_g4) ? column : vref));
        return clip(level, out_low, out_high);
    endfunction

    function automatic void take_sample();
        real distance;
        sample         = clip(out_level, out_low, out_high);
        sample_settled = settled_output();
        distance       = sample - sample_settled;
        if (!amplifying)
            report("sample taken with amp_rst high");
        else if (tx === 1'b1)
            report("sample taken with tx high");
        else if (tx_falling)
            report($sformatf("sample taken %0.1f ns after the tx fall command, before the tx line is off (%0.1f ns)",
                             $realtime - tx_fall, tx_off));
        else if (magnitude(distance) > SAMPLE_BAND * held_gain())
            report($sformatf("sample %0.3f mV from its settled level, %0.1f ns after the tx fall command and %0.1f ns after amp_rst fell",
                             1e3 * distance, $realtime - tx_fall, $realtime - release_time), 1'b1);
    endfunction

    // -------------------------------------------------------------------------
    // Events
    // -------------------------------------------------------------------------
    bit         ready = 1'b0;
    logic       rst_before, tx_before, amp_rst_before, shs_before;
    logic [1:0] enables_before;

    // fdx is followed only so that DG can join it to FD again. RST holds it
    // at vrst; left alone behind DG it takes about the LCG post-reset level,
    // since it carries most of the LCG capacitance.
    real     fdx = 0.0;

    // An HCG reset is a dcg fall while RST holds FD and fdx at vrst, then
    // the rst fall. DG must go off first, or its channel charge reaches FD:
    // the dcg line must fall through half its swing before the rst line.
    bit      hcg_reset = 1'b0;
    realtime dcg_fall  = 0;

    task automatic update();
        real drive_before;

        integrate();
        move_to($realtime);
        drive_before = drive_level;

        // DG
        if (dcg === 1'b1 && !joined) begin
            if (rst === 1'b1)
                fd = vrst;
            else begin
                fd = joined_level(fd, fdx);
                report($sformatf("dcg rose with rst low, FD and fdx share their charge at %0.4f V", fd));
            end
            fdx = fd;
            hcg_reset = 1'b0;
        end else if (dcg !== 1'b1 && joined) begin
            dcg_fall  = $realtime;
            hcg_reset = rst_before === 1'b1;
            if (!hcg_reset)
                report("dcg fell with rst low, so DG's channel charge stays on FD");
        end
        joined     = dcg === 1'b1;
        column_tau = of_mode(!joined, tau_column, tau_column_hcg);

        // FD, fdx and photodiode
        if (rst === 1'b1 && rst_before !== 1'b1) begin
            fdx = vrst;
            if (joined)
                fd = vrst;
            rst_falling = 1'b0;
        end else if (rst === 1'b0 && rst_before === 1'b1) begin
            fdx = fd_reset;
            if (joined)
                fd = fd_reset;
            else if (hcg_reset) begin
                fd = fd_reset_hcg;
                hcg_reset = 1'b0;
                if ($realtime + rst_half <= dcg_fall + dcg_half)
                    report($sformatf("rst fell %0.1f ns after dcg, so RST went off before DG (%0.1f ns needed)",
                                     $realtime - dcg_fall, dcg_half - rst_half));
            end
            rst_falling = 1'b1;
            rst_fall = $realtime;
            rst_falls++;
            fork line_off(1'b0, rst_falls); join_none
        end

        if (tx === 1'b1 || tx_before === 1'b1) begin
            if (rst === 1'b1 && joined)
                pd_kept = 0.0;
            else begin
                fd = fd_after_transfer(fd, pd_charge, joined, pd_kept);
                pd_kept = kept_charge(fd, joined);
                if (joined)
                    fdx = fd;
            end
            pd_charge = 0.0;
        end
        if (tx === 1'b1)
            tx_falling = 1'b0;
        else if (tx === 1'b0 && tx_before === 1'b1) begin
            tx_falling = 1'b1;
            tx_fall = $realtime;
            tx_falls++;
            fork line_off(1'b1, tx_falls); join_none
        end

        // amplifier
        if (amp_rst === 1'b1)
            amplifying = 1'b0;
        else if (amp_rst === 1'b0 && amp_rst_before !== 1'b0)
            hold();

        retarget();
        if (amplifying && amp_rst_before === 1'b0 && {en_g2, en_g4} !== enables_before)
            fork enables_moved({en_g2, en_g4}, drive_level - drive_before); join_none

        if (shs === 1'b1 && shs_before === 1'b0)
            take_sample();
        drive_ports();

        remember_inputs();
    endtask

    // Inputs as they stood, for the edges of the next event
    function automatic void remember_inputs();
        rst_before     = rst;
        tx_before      = tx;
        amp_rst_before = amp_rst;
        shs_before     = shs;
        enables_before = {en_g2, en_g4};
    endfunction

    // The row line goes off, unless a later command has taken its place.
    task automatic line_off(input bit is_tx, input int count);
        #(is_tx ? tx_off : rst_off);
        if (is_tx ? count == tx_falls && tx_falling : count == rst_falls && rst_falling) begin
            move_to($realtime);
            if (is_tx)
                tx_falling = 1'b0;
            else
                rst_falling = 1'b0;
            retarget();
            drive_ports();
        end
    endtask

    // The sequencer moves the enables and amp_rst on one clock edge, so a move
    // is reported only if amp_rst is still low 1 ps later.
    task automatic enables_moved(input logic [1:0] enables, input real shift);
        #0.001;
        if (amp_rst === 1'b0)
            report($sformatf("en_g2 en_g4 moved to %b%b with amp_rst low, out moves by %0.4f V",
                             enables[1], enables[0], shift));
    endtask

    always @(rst or tx or sel or dcg or amp_rst or shs or en_g2 or en_g4 or photo_current)
        if (ready)
            update();

    always begin
        wait (settling);
        #(refresh);
        move_to($realtime);
        drive_ports();
    end

    // -------------------------------------------------------------------------
    // Start
    // -------------------------------------------------------------------------
    initial begin
        if (!(fd_floor > -phi_bottom && fd_floor > -phi_side && fd_floor < fd_reset))
            $fatal(1, "saslin_column: fd_floor %g V lies outside the junction model", fd_floor);
        if (!(fd_floor_hcg > -phi_bottom && fd_floor_hcg > -phi_side && fd_floor_hcg < fd_reset_hcg))
            $fatal(1, "saslin_column: fd_floor_hcg %g V lies outside the junction model", fd_floor_hcg);
        if (!(kept_rate(fd_reset, 1'b1) >= 0.0 && kept_rate(fd_floor, 1'b1) >= 0.0
              && kept_rate(fd_reset_hcg, 1'b0) >= 0.0 && kept_rate(fd_floor_hcg, 1'b0) >= 0.0))
            $fatal(1, "saslin_column: the charge kept off FD falls with FD between the reset level and the floor");
        if (!(vrst < vdcg + phi_cor))
            $fatal(1, "saslin_column: the correction junction is not defined up to vrst");
        if (!(follower_gain(fd_floor) > 0.0 && follower_gain(fd_floor_hcg) > 0.0
              && follower_gain(vrst) <= 1.0))
            $fatal(1, "saslin_column: the follower gain is not defined from the floors to vrst");
        if (!(tau_column > 0.0 && tau_column_hcg > 0.0 && tau_amp > 0.0
              && rst_off >= 0.0 && tx_off >= 0.0 && rst_half >= 0.0 && dcg_half >= 0.0))
            $fatal(1, "saslin_column: the lags and row line times must be positive");
        if (!(out_low < out_reset && out_reset < out_high && col_floor < col_reset
              && col_floor_hcg < col_reset))
            $fatal(1, "saslin_column: the limits do not bracket the reset levels");

        // The closed form divides by the difference of the two lags.
        if ((tau_column - tau_amp) ** 2 < 1e-6 * tau_column ** 2)
            tau_amp = 0.999 * tau_column;
        if ((tau_column_hcg - tau_amp) ** 2 < 1e-6 * tau_column_hcg ** 2)
            tau_amp = 0.999 * tau_column_hcg;
        refresh = tau_amp < tau_column ? tau_amp : tau_column;
        refresh = (refresh < tau_column_hcg ? refresh : tau_column_hcg) / 8.0;

        joined     = dcg === 1'b1;
        column_tau = of_mode(!joined, tau_column, tau_column_hcg);
        fd         = rst === 1'b0 ? fd_reset : vrst;
        fdx        = fd;
        sample     = out_reset;
        col_target = column_target();
        col_level  = col_target;
        if (amp_rst === 1'b0)
            hold();
        retarget();
        out_level = drive_level;
        drive_ports();

        remember_inputs();
        ready = 1'b1;
    end

endmodule
