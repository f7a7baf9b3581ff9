// =============================================================================
// frame_tb.sv      One two-row strip of the frame through the model
// =============================================================================

`timescale 1ns / 1ps

module frame_tb #(
    parameter real STEP = 10.0              // model time step, ns
);

    localparam int ROWS   = 2;
    localparam int COLS   = 128;
    localparam int PDS    = 4;
    localparam int GATES  = COLS * PDS;

    `include "safrix_ctrl.svh"
    localparam int WIDTH  = CTRL_WIDTH;

    // run
    localparam real RELEASE_NS  = 1000.0;
    localparam real CAPTURE_NS  = 150.0;
    localparam int  TICK_LIMIT  = 60000;

    // calibration reads: the first columns of a short second run, at two
    // forced FD swings
    localparam int  CAL_COLUMNS = 4;
    localparam real CAL_SWING   = 0.8;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [WIDTH-1:0] ctrl;
    logic done;
    real out0, out1;

    safrix_sequencer #(.ROWS(ROWS), .COLS(COLS), .PDS(PDS), .WIDTH(WIDTH))
        sequencer (.clk(clk), .rst_n(rst_n), .ctrl(ctrl), .done(done));
    safrix_slice_model #(.ROWS(ROWS), .COLS(COLS), .PDS(PDS), .WIDTH(WIDTH), .STEP(STEP))
        model (.ctrl(ctrl), .out0(out0), .out1(out1));

    always #25 clk = ~clk;

    real light      [ROWS][COLS][PDS];
    bit  lit        [ROWS][COLS][PDS];
    real row_gain   [ROWS];
    real row_offset [ROWS];
    bit  calibrating = 1'b0;

    // -------------------------------------------------------------------------
    // Light and row errors
    // -------------------------------------------------------------------------

    function automatic int open_plusarg(input string name);
        string path;
        int handle;
        if (!$value$plusargs({name, "=%s"}, path)) $fatal(1, "no +%s file", name);
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "no %s file %s", name, path);
        return handle;
    endfunction

    initial begin
        int handle, count, row, column, diode;
        real amps, gain, offset;
        bit seen [ROWS];

        handle = open_plusarg("light");
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%d %d %d %f\n", row, column, diode, amps);
            if (count != 4) $fatal(1, "unreadable light line");
            if (row < 0 || row >= ROWS || column < 0 || column >= COLS || diode < 0 || diode >= PDS)
                $fatal(1, "light for row %0d, column %0d, diode %0d is outside the strip", row, column,
                       diode);
            if (lit[row][column][diode]) $fatal(1, "light for row %0d, column %0d, diode %0d twice", row,
                                                column, diode);
            light[row][column][diode] = amps;
            lit[row][column][diode] = 1'b1;
        end
        $fclose(handle);
        foreach (lit[r, c, k]) if (!lit[r][c][k]) $fatal(1, "no light for row %0d, column %0d, diode %0d",
                                                          r, c, k);

        handle = open_plusarg("rows");
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%d %f %f\n", row, gain, offset);
            if (count != 3 || row < 0 || row >= ROWS) $fatal(1, "unreadable row line");
            row_gain[row] = gain;
            row_offset[row] = offset;
            seen[row] = 1'b1;
        end
        $fclose(handle);
        foreach (seen[r]) if (!seen[r]) $fatal(1, "no error for row %0d", r);

        // The model clears its state at time zero, so its inputs are set
        // one step later.
        #1;
        foreach (light[r, c, k]) model.set_light(r, c, k, light[r][c][k]);
        foreach (row_gain[r]) model.set_row_error(r, row_gain[r], row_offset[r]);
        $display("step: %.3f", STEP);
        $display("share: %.6f", model.c_pd / (model.c_fd + model.c_pd));
    end

    // -------------------------------------------------------------------------
    // Integration from the transfer-gate edges
    // -------------------------------------------------------------------------

    // A gate opening without RST is a transfer. The pixel block of the model
    // integrates only while its gate is off, so integration runs from the
    // gate's last fall to that opening.
    logic [GATES-1:0] gates_before = '0;
    realtime gate_fell [GATES];
    int      transfer_gate = -1;
    realtime integration;

    always @(ctrl) begin
        logic [GATES-1:0] gates;
        gates = ctrl[TX +: GATES];
        if (gates != gates_before) begin
            for (int t = 0; t < GATES; t++) begin
                if (gates_before[t] && !gates[t]) gate_fell[t] = $realtime;
                if (!gates_before[t] && gates[t] && !(|ctrl[RST +: ROWS])) begin
                    transfer_gate = t;
                    integration = $realtime - gate_fell[t];
                end
            end
            gates_before = gates;
        end
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------

    function automatic int selected_column();
        if (!$onehot(ctrl[COLSEL +: COLS])) return -1;
        for (int c = 0; c < COLS; c++) if (ctrl[COLSEL + c]) return c;
        return -1;
    endfunction

    real fd_reset [ROWS];
    int  frame_reads [ROWS];
    int  cal_reads   [ROWS];

    for (genvar r = 0; r < ROWS; r++) begin : sample
        always @(negedge ctrl[PR + r]) begin
            int column;
            column = selected_column();
            if (rst_n && column >= 0) fd_reset[r] = model.fd_of(r, column);
        end

        // The output is taken CAPTURE_NS after the signal window closes, and
        // must be taken before PAZ starts the next auto-zero.
        always @(negedge ctrl[PS + r]) begin
            int column, diode;
            real swing, seconds, share, aimed;
            column = selected_column();
            if (rst_n && column >= 0) begin
                if (transfer_gate / PDS != column)
                    $fatal(1, "row %0d read column %0d after a transfer in column %0d", r, column,
                           transfer_gate / PDS);
                diode = transfer_gate % PDS;
                swing = fd_reset[r] - model.fd_of(r, column);
                seconds = integration * 1e-9;
                share = model.c_pd / (model.c_fd + model.c_pd);
                aimed = light[r][column][diode] * seconds * share / model.c_pd;
                #(CAPTURE_NS);
                if (ctrl[PAZ + r]) $fatal(1, "row %0d auto-zero began before the output was taken", r);
                if (!calibrating) begin
                    $display("read: %0d %0d %0d %.6e %.6e %.7f %.7f %.7f", r, column, diode, seconds,
                             light[r][column][diode], aimed, swing, r == 0 ? out0 : out1);
                    frame_reads[r]++;
                end else begin
                    $display("calibration: %0d %0d %.7f %.7f", r, column, swing,
                             r == 0 ? out0 : out1);
                    cal_reads[r]++;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Run: the frame, then the calibration reads
    // -------------------------------------------------------------------------

    function automatic bit calibration_read();
        foreach (cal_reads[r]) if (cal_reads[r] < 2 * CAL_COLUMNS) return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        int ticks;
        real level;
        ticks = 0;
        #(RELEASE_NS) rst_n = 1'b1;

        while (!done) begin
            @(posedge clk);
            ticks++;
            if (ticks > TICK_LIMIT) $fatal(1, "frame unfinished after %0d ticks", ticks);
        end
        #(CAPTURE_NS);
        foreach (frame_reads[r])
            if (frame_reads[r] != GATES) $fatal(1, "row %0d gave %0d of %0d reads", r, frame_reads[r], GATES);

        // dark columns, then columns at CAL_SWING, both from the reset level
        level = model.vrh - model.fd_step;
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < 2 * CAL_COLUMNS; c++)
                model.force_levels(r, c, level, c < CAL_COLUMNS ? level : level - CAL_SWING);
        calibrating = 1'b1;
        rst_n = 1'b0;
        #100 rst_n = 1'b1;

        while (!calibration_read()) begin
            @(posedge clk);
            ticks++;
            if (ticks > TICK_LIMIT) $fatal(1, "calibration unfinished after %0d ticks", ticks);
        end
        $display("ticks: %0d", ticks);
        $finish;
    end

endmodule
