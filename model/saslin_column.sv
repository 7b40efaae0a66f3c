`timescale 1ns/1ps
// =============================================================================
// saslin_column.sv   real-number model of the pixel column
// =============================================================================
// The floating diffusion follows the capacitance sum and the follower gain of
// "Linearity analysis of a CMOS image sensor" (Table 1, equations 12 to 16).
// The follower's bulk is on its source, so its gain has no body term. Every
// coefficient is read from a parameter file written by the model bench from
// block runs at one corner, named by the plusarg +saslin_column=FILE
// (saslin_column.params by default).

module saslin_column (
    input  logic rst,
    input  logic tx,
    input  logic sel,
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
        integer file;
        string path, line, key;
        real value, result;
        bit found;

        if (!$value$plusargs("saslin_column=%s", path))
            path = "saslin_column.params";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "saslin_column: cannot open %s", path);
        found = 0;
        while ($fgets(line, file) > 0)
            if ($sscanf(line, "%s = %f", key, value) == 2 && key == name) begin
                result = value;
                found  = 1;
            end
        $fclose(file);
        if (!found)
            $fatal(1, "saslin_column: %s holds no %s", path, name);
        return result;
    endfunction

    real vrst           = parameter_value("vrst");
    real fd_reset       = parameter_value("fd_reset");
    real c_const        = parameter_value("c_const");
    real c_sf_gate      = parameter_value("c_sf_gate");
    real cj_bottom      = parameter_value("cj_bottom");
    real phi_bottom     = parameter_value("phi_bottom");
    real m_bottom       = parameter_value("m_bottom");
    real cj_side        = parameter_value("cj_side");
    real phi_side       = parameter_value("phi_side");
    real m_side         = parameter_value("m_side");
    real sf_a           = parameter_value("sf_a");
    real sf_lambda      = parameter_value("sf_lambda");
    real sf_vsd0        = parameter_value("sf_vsd0");
    real sf_vsd1        = parameter_value("sf_vsd1");
    real col_reset      = parameter_value("col_reset");
    real col_deselected = parameter_value("col_deselected");
    real out_reset      = parameter_value("out_reset");
    real gain1          = parameter_value("gain1");
    real offset1        = parameter_value("offset1");
    real gain2          = parameter_value("gain2");
    real offset2        = parameter_value("offset2");
    real gain4          = parameter_value("gain4");
    real offset4        = parameter_value("offset4");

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
    // c_const holds the cap_cmim, the wiring, the TX and RST overlaps and the
    // follower's gate-drain overlap. c_sf_gate is the follower's gate-source
    // channel and overlap capacitance, bootstrapped by its own gain.
    function automatic real c_fd(input real v_fd);
        real c_bottom, c_side;
        c_bottom = cj_bottom * (1.0 + v_fd / phi_bottom) ** (-m_bottom);
        c_side   = cj_side   * (1.0 + v_fd / phi_side)   ** (-m_side);
        return c_const + c_bottom + c_side + c_sf_gate * (1.0 - follower_gain(v_fd));
    endfunction

    // -------------------------------------------------------------------------
    // Integrals over FD, Simpson's rule
    // -------------------------------------------------------------------------
    typedef enum {CAPACITANCE, FOLLOWER_GAIN} integrand_t;

    function automatic real integrand(input integrand_t which, input real v_fd);
        return which == CAPACITANCE ? c_fd(v_fd) : follower_gain(v_fd);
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
    function automatic real fd_charge(input real v_low, input real v_high);
        return integral(CAPACITANCE, v_low, v_high);
    endfunction

    // FD after a charge q arrives at level v_start, by Newton steps.
    function automatic real fd_after(input real v_start, input real q);
        real v;
        v = v_start - q / c_fd(v_start);
        for (int k = 0; k < 20; k++)
            v = v + (fd_charge(v, v_start) - q) / c_fd(v);
        return v;
    endfunction

    // -------------------------------------------------------------------------
    // Column, the integral of the follower gain from the reset level
    // -------------------------------------------------------------------------
    function automatic real follower(input real v_fd);
        return col_reset - integral(FOLLOWER_GAIN, v_fd, fd_reset);
    endfunction

    // -------------------------------------------------------------------------
    // Photodiode
    // -------------------------------------------------------------------------
    // pd integrates photo_current while tx is low. tx high with rst high
    // holds it in reset; tx high with rst low moves its charge to FD.
    real     pd_charge = 0.0;
    real     held_current = 0.0;
    realtime last_time = 0;

    function automatic void integrate();
        pd_charge    += held_current * ($realtime - last_time) * 1e-9;
        last_time     = $realtime;
        held_current  = photo_current;
    endfunction

    // -------------------------------------------------------------------------
    // Floating diffusion and column
    // -------------------------------------------------------------------------
    logic rst_before = 1'b1;
    logic tx_before  = 1'b0;

    always @(rst or tx or photo_current) begin
        integrate();

        if (rst)
            fd = vrst;
        else if (rst_before)
            fd = fd_reset;

        if (tx || tx_before) begin
            if (!rst)
                fd = fd_after(fd, pd_charge);
            pd_charge = 0.0;
        end

        rst_before = rst;
        tx_before  = tx;
    end

    always @(fd or sel)
        col = sel ? follower(fd) : col_deselected;

    // -------------------------------------------------------------------------
    // CDS amplifier
    // -------------------------------------------------------------------------
    // The column level at amp_rst release is the reference. The gain follows
    // the enables as they stand, as the switched input units would.
    real col_reference = 0.0;

    function automatic real gain();
        return en_g4 ? gain4 : en_g2 ? gain2 : gain1;
    endfunction

    function automatic real offset();
        return en_g4 ? offset4 : en_g2 ? offset2 : offset1;
    endfunction

    always @(negedge amp_rst)
        col_reference = col;

    always @(amp_rst or col or col_reference or en_g2 or en_g4)
        out = amp_rst ? out_reset : out_reset + offset() + gain() * (col_reference - col);

    initial sample = 0.0;

    always @(posedge shs)
        sample = out;

endmodule
