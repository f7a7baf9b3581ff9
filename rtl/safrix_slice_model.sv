// =============================================================================
// safrix_slice_model.sv      Real-number timed model of the slice
// =============================================================================

`timescale 1ns / 1ps

module safrix_slice_model #(
    parameter int ROWS  = 2,
    parameter int COLS  = 2,
    parameter int PDS   = 4,
    parameter int WIDTH = 30,
    parameter real STEP = 2.0           // ns
) (
    input  logic [WIDTH-1:0] ctrl,
    output real              out0,
    output real              out1
);

    `include "safrix_ctrl.svh"

    localparam int MAX_GROUNDED = 4;

    // control bits that move a pixel
    localparam logic [WIDTH-1:0] PIXEL_BITS =
        ((WIDTH'(1) << COLS) - 1) << COLSEL |
        ((WIDTH'(1) << ROWS) - 1) << RST |
        ((WIDTH'(1) << (COLS * PDS)) - 1) << TX;

    // -------------------------------------------------------------------------
    // Parameters (tt values; +model_params=FILE replaces them)
    // -------------------------------------------------------------------------

    // references
    real vrh      = 1.7;                // column reset level, V
    real vpre     = 0.4;                // precharge level, V
    real vcs      = 0.4;                // unselected column level, V

    // pixel
    real c_fd     = 3.75e-15;           // FD, F
    real c_pd     = 15e-15;             // photodiode, F
    real fd_step  = 0.0;                // FD drop at the release of RST, V

    // M5 in triode: beta (VGS - VT - VDS/2) VDS / (1 + theta (VGS - VT))
    real beta5    = 1.5e-5;             // A/V^2
    real vt5      = 0.19;               // V
    real theta5   = 0.1;                // 1/V

    // unsensed bus resistance between M5 and the sensed points
    real r_row    = 60.0;               // ohm
    real r_col    = 240.0;              // ohm

    // conveyor: Z = standing error + gain X + curve X^2, X held at XS
    real conv_gain  = 1.0;
    real conv_iz0   = 0.0;              // A
    real conv_curve = 0.0;              // 1/A
    real vxs       = 0.4;               // V

    // replica conversion: same law as M5, drain at XS plus the amplifier offset
    real betar    = 1.5e-5;             // A/V^2
    real vtr      = 0.19;               // V
    real thetar   = 0.1;                // 1/V
    real vos_rep  = 0.0;                // V
    real g_idle   = 0.1;                // G with no Z current, V

    // DDS: out = gain (G at PR - G at PS) + offset
    real dds_gain   = 1.0;
    real dds_offset = -0.5;             // V

    // settling time constants, ns
    real tau_g    = 60.0;
    real tau_out  = 20.0;
    real tau_az   = 10.0;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    real fd     [ROWS][COLS];
    real pd     [ROWS][COLS][PDS];
    real light  [ROWS][COLS][PDS];      // photocurrent, A
    real g      [ROWS];
    real held_r [ROWS];
    real held_s [ROWS];
    real out    [ROWS];
    bit  reading[ROWS];
    real since  [ROWS][COLS][PDS];      // last charge update, ns
    real iconv  [ROWS];
    real row_gain   [ROWS];
    real row_offset [ROWS];
    int  ground_column [MAX_GROUNDED];
    int  grounded;

    // levels written by a bench instead of reset and transfer (FD sweeps)
    bit  forced   [ROWS][COLS];
    real forced_r [ROWS][COLS];
    real forced_s [ROWS][COLS];

    logic [WIDTH-1:0] last, previous;

    assign out0 = out[0];
    assign out1 = out[1];

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    // Icarus compares strings in a case statement as empty values, so the
    // names are matched with an if chain.
    task automatic set_param(input string name, input real value);
        if      (name == "vrh")        vrh        = value;
        else if (name == "vpre")       vpre       = value;
        else if (name == "vcs")        vcs        = value;
        else if (name == "c_fd")       c_fd       = value;
        else if (name == "c_pd")       c_pd       = value;
        else if (name == "fd_step")    fd_step    = value;
        else if (name == "beta5")      beta5      = value;
        else if (name == "vt5")        vt5        = value;
        else if (name == "theta5")     theta5     = value;
        else if (name == "r_row")      r_row      = value;
        else if (name == "r_col")      r_col      = value;
        else if (name == "conv_gain")  conv_gain  = value;
        else if (name == "conv_iz0")   conv_iz0   = value;
        else if (name == "conv_curve") conv_curve = value;
        else if (name == "vxs")        vxs        = value;
        else if (name == "betar")      betar      = value;
        else if (name == "vtr")        vtr        = value;
        else if (name == "thetar")     thetar     = value;
        else if (name == "vos_rep")    vos_rep    = value;
        else if (name == "g_idle")     g_idle     = value;
        else if (name == "dds_gain")   dds_gain   = value;
        else if (name == "dds_offset") dds_offset = value;
        else if (name == "tau_g")      tau_g      = value;
        else if (name == "tau_out")    tau_out    = value;
        else if (name == "tau_az")     tau_az     = value;
        else $fatal(1, "unknown model parameter %s", name);
    endtask

    task read_params;
        string path, name;
        real value;
        int handle, count;
        if ($value$plusargs("model_params=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) $fatal(1, "no parameter file %s", path);
            while (!$feof(handle)) begin
                count = $fscanf(handle, "%s %f\n", name, value);
                if (count == 2) set_param(name, value);
                else if (count > 0) $fatal(1, "unreadable line in %s", path);
            end
            $fclose(handle);
        end
    endtask

    // -------------------------------------------------------------------------
    // Bench access
    // -------------------------------------------------------------------------

    task automatic set_light(input int row, input int column, input int diode, input real amps);
        light[row][column][diode] = amps;
    endtask

    task automatic force_levels(input int row, input int column, input real reset_level,
                                input real signal_level);
        forced[row][column]   = 1'b1;
        forced_r[row][column] = reset_level;
        forced_s[row][column] = signal_level;
    endtask

    // gain factor and offset of one row, for spread studies
    task automatic set_row_error(input int row, input real gain, input real offset);
        row_gain[row] = gain;
        row_offset[row] = offset;
    endtask

    function automatic real fd_of(input int row, input int column);
        return fd[row][column];
    endfunction

    // -------------------------------------------------------------------------
    // Device laws
    // -------------------------------------------------------------------------

    // M5 drain current in triode
    function automatic real m5_current(input real vgs, input real vds);
        real over;
        over = vgs - vt5;
        if (over <= 0.0 || vds <= 0.0) return 0.0;
        if (vds > over) vds = over;
        return beta5 * (over - vds / 2.0) * vds / (1.0 + theta5 * over);
    endfunction

    // replica gate that sinks the current with its drain at vds
    function automatic real replica_gate(input real current, input real vds);
        real over;
        if (current <= 0.0) return g_idle;
        over = (current + betar * vds * vds / 2.0) / (betar * vds - current * thetar);
        return vtr + over;
    endfunction

    // DDS difference with the row's own gain and offset error
    function automatic real dds_out(input int row, input real difference);
        return row_gain[row] * dds_gain * difference + dds_offset + row_offset[row];
    endfunction

    function automatic real approach(input real value, input real target, input real tau);
        return target + (value - target) * $exp(-STEP / tau);
    endfunction

    // -------------------------------------------------------------------------
    // Start
    // -------------------------------------------------------------------------

    // parameters first, so the idle level comes from the file; benches call
    // the access tasks after time zero
    initial begin
        read_params();
        for (int r = 0; r < ROWS; r++) begin
            for (int c = 0; c < COLS; c++) begin
                fd[r][c] = 0.0;
                forced[r][c] = 1'b0;
                for (int k = 0; k < PDS; k++) begin
                    pd[r][c][k] = 0.0;
                    light[r][c][k] = 0.0;
                    since[r][c][k] = 0.0;
                end
            end
            g[r] = g_idle;
            held_r[r] = 0.0;
            held_s[r] = 0.0;
            out[r] = 0.0;
            reading[r] = 1'b0;
            row_gain[r] = 1.0;
            row_offset[r] = 0.0;
        end
        grounded = 0;
        last = '0;
        previous = '0;
    end

    // -------------------------------------------------------------------------
    // Pixels, at each change of the control word
    // -------------------------------------------------------------------------

    // A photodiode integrates while its transfer gate is off; the charge is
    // taken when a gate or reset next moves. Transfer shares the charge of
    // the photodiode and FD.
    always @(ctrl) begin : pixels
        real now, vrst, level;
        bit  tx, tx_was, rst, rst_was;
        now = $realtime;
        if ((ctrl ^ previous) & PIXEL_BITS) begin
            for (int r = 0; r < ROWS; r++) begin
                rst = ctrl[RST + r];
                rst_was = previous[RST + r];
                for (int c = 0; c < COLS; c++) begin
                    vrst = ctrl[COLSEL + c] ? vrh : 0.0;
                    for (int k = 0; k < PDS; k++) begin
                        if (!previous[TX + c * PDS + k])
                            pd[r][c][k] = pd[r][c][k]
                                        - light[r][c][k] * (now - since[r][c][k]) * 1e-9 / c_pd;
                        if (pd[r][c][k] < 0.0) pd[r][c][k] = 0.0;
                        since[r][c][k] = now;
                    end
                    if (rst) begin
                        fd[r][c] = vrst;
                        for (int k = 0; k < PDS; k++)
                            if (ctrl[TX + c * PDS + k]) pd[r][c][k] = vrst;
                    end else if (rst_was) begin
                        fd[r][c] = forced[r][c] ? forced_r[r][c] : fd[r][c] - fd_step;
                    end
                    for (int k = 0; k < PDS; k++) begin
                        tx = ctrl[TX + c * PDS + k];
                        tx_was = previous[TX + c * PDS + k];
                        if (tx && !rst && (!tx_was || rst_was)) begin
                            if (forced[r][c]) begin
                                fd[r][c] = forced_s[r][c];
                            end else begin
                                level = (c_fd * fd[r][c] + c_pd * pd[r][c][k]) / (c_fd + c_pd);
                                fd[r][c] = level;
                                pd[r][c][k] = level;
                            end
                        end
                    end
                end
            end
        end

        // grounded feet, the only columns whose pixels conduct
        grounded = 0;
        for (int c = 0; c < COLS; c++)
            if (ctrl[FOOT + c] && grounded < MAX_GROUNDED) begin
                ground_column[grounded] = c;
                grounded++;
            end
        previous = ctrl;
    end

    // -------------------------------------------------------------------------
    // Buses, conveyors and DDS stages, in time steps
    // -------------------------------------------------------------------------

    always #(STEP) begin
        real vrow [ROWS], icell [ROWS], vcol, total, iz, target;
        int  c;

        for (int r = 0; r < ROWS; r++) begin
            vrow[r] = ctrl[SC + r] ? vxs : (ctrl[SP + r] ? vpre : 0.0);
            iconv[r] = 0.0;
        end

        // Each grounded column carries the read row and the row on PRE. Its
        // foot voltage and the read row's bus drop are found by iteration.
        for (int index = 0; index < grounded; index++) begin
            c = ground_column[index];
            vcol = 0.0;
            for (int r = 0; r < ROWS; r++) icell[r] = 0.0;
            for (int pass = 0; pass < 3; pass++) begin
                total = 0.0;
                for (int r = 0; r < ROWS; r++) begin
                    if (vrow[r] > 0.0) begin
                        icell[r] = m5_current(fd[r][c] - vcol,
                                              vrow[r] - (ctrl[SC + r] ? r_row * icell[r] : 0.0) - vcol);
                        total += icell[r];
                    end
                end
                vcol = r_col * total;
            end
            for (int r = 0; r < ROWS; r++)
                if (ctrl[SC + r]) iconv[r] += icell[r];
        end

        for (int r = 0; r < ROWS; r++) begin
            iz = conv_iz0 + (conv_gain + conv_curve * iconv[r]) * iconv[r];
            target = ctrl[SC + r] ? replica_gate(iz, vxs + vos_rep) : g_idle;
            g[r] = approach(g[r], target, tau_g);

            if (last[PR + r] && !ctrl[PR + r]) held_r[r] = g[r];
            if (last[PS + r] && !ctrl[PS + r]) held_s[r] = g[r];

            // auto-zero, then the plate follows G through the signal window
            if (ctrl[PAZ + r]) begin
                out[r] = approach(out[r], 0.0, tau_az);
                reading[r] = 1'b0;
            end else if (ctrl[PS + r]) begin
                out[r] = approach(out[r], dds_out(r, held_r[r] - g[r]), tau_out);
                reading[r] = 1'b1;
            end else if (reading[r]) begin
                out[r] = approach(out[r], dds_out(r, held_r[r] - held_s[r]), tau_out);
            end
        end

        last = ctrl;
    end

endmodule
