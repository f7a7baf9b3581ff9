// =============================================================================
// safrix_sequencer_tb.sv      Self-checking bench of the sequencer and model
// =============================================================================

`timescale 1ns / 1ps

module safrix_sequencer_tb;

    // control word layout
    localparam int ROWS   = 2;
    localparam int COLS   = 2;
    localparam int PDS    = 4;
    `include "safrix_ctrl.svh"
    localparam int WIDTH  = CTRL_WIDTH;
    localparam int PIXELS = ROWS * COLS * PDS;

    // run, in 50 ns ticks
    localparam real RELEASE_NS   = 1000.0;
    localparam int  TICK_LIMIT   = 1000;
    localparam int  AFTER_DONE   = 40;
    localparam int  SHOWN        = 30;

    // timing rules, in ticks
    localparam int  PLATE        = 2;
    localparam int  WINDOW_CLOSE = 13;
    localparam int  CAPTURE      = 2;

    // pattern, as scripts/make_pattern.py
    localparam real TICK_S       = 50e-9;
    localparam real PD_FARAD     = 15e-15;
    localparam real SHARE        = 0.8;
    localparam int  INTEGRATE    = 11;
    localparam int  FIRST_TX     = 148;
    localparam int  READ_TICKS   = 92;

    // readout limits
    localparam real LINE_LIMIT   = 0.02;
    localparam real GAIN_MIN     = 0.8;
    localparam real GAIN_MAX     = 1.25;
    localparam real FULL_SWING   = 1.0;

    typedef enum int {
        KNOWN, ROW_MUX, CALIBRATION, GROUND_BREAK, OVERLAP, FEET, COLUMN_SELECT,
        TRANSFER_COLUMN, SAMPLE_WINDOW, AUTO_ZERO, READ_ORDER, DONE, PATTERN, RUN
    } rule_t;

    logic clk = 1'b0;
    logic rst_n;
    logic [WIDTH-1:0] ctrl;
    logic done;
    real out0, out1;

    safrix_sequencer   sequencer (.clk(clk), .rst_n(rst_n), .ctrl(ctrl), .done(done));
    safrix_slice_model model     (.ctrl(ctrl), .out0(out0), .out1(out1));

    always #25 clk = ~clk;

    // =========================================================================
    // Bookkeeping
    // =========================================================================

    int failures = 0;
    int shown    = 0;
    int judged [RUN + 1];
    int failed [RUN + 1];

    logic [WIDTH-1:0] previous;
    logic previous_done;
    logic running       = 1'b0;
    logic reads_started = 1'b0;
    logic done_seen     = 1'b0;
    int   tick          = 0;
    int   conv_rise [ROWS];

    function automatic string title(input rule_t rule);
        case (rule)
            KNOWN:           return "known outputs";
            ROW_MUX:         return "row mux one-hot";
            CALIBRATION:     return "calibration off";
            GROUND_BREAK:    return "ground break-before-make";
            OVERLAP:         return "PRE/CONV overlap";
            FEET:            return "feet";
            COLUMN_SELECT:   return "column select";
            TRANSFER_COLUMN: return "transfer column";
            SAMPLE_WINDOW:   return "sample window";
            AUTO_ZERO:       return "auto-zero";
            READ_ORDER:      return "read order";
            DONE:            return "done";
            PATTERN:         return "pattern readout";
            default:         return "run";
        endcase
    endfunction

    task automatic judge(input rule_t rule);
        judged[rule]++;
    endtask

    task automatic fail(input rule_t rule, input string detail);
        failures++;
        failed[rule]++;
        if (shown < SHOWN) $display("FAIL %0d ns, tick %0d, %s: %s", $time, tick, title(rule), detail);
        shown++;
    endtask

    function automatic int selected_column(input logic [WIDTH-1:0] word);
        if (!$onehot(word[COLSEL +: COLS])) return -1;
        for (int c = 0; c < COLS; c++) if (word[COLSEL + c]) return c;
        return -1;
    endfunction

    function automatic logic off_ground(input logic [WIDTH-1:0] word, input int row);
        return word[SP + row] || word[SC + row] || word[SK + row];
    endfunction

    // shared state moves on after every rule has seen this tick
    always @(negedge clk) if (running) begin
        previous      <= ctrl;
        previous_done <= done;
        tick          <= tick + 1;
        for (int r = 0; r < ROWS; r++) begin
            if (off_ground(ctrl, r)) reads_started <= 1'b1;
            if (ctrl[SC + r] && !previous[SC + r]) conv_rise[r] <= tick;
        end
    end

    // =========================================================================
    // Control word rules, judged once a tick
    // =========================================================================

    // known outputs
    always @(negedge clk) if (running) begin
        judge(KNOWN);
        if ($isunknown({done, ctrl})) fail(KNOWN, $sformatf("ctrl %b, done %b", ctrl, done));
    end

    // row mux one-hot apart from the overlap
    always @(negedge clk) if (running) begin
        for (int r = 0; r < ROWS; r++) begin
            int on;
            judge(ROW_MUX);
            on = ctrl[SG + r] + ctrl[SP + r] + ctrl[SC + r] + ctrl[SK + r];
            if (on > 1 && !(on == 2 && ctrl[SP + r] && ctrl[SC + r]))
                fail(ROW_MUX, $sformatf("row %0d has GND %b PRE %b CONV %b CAL %b", r,
                                        ctrl[SG + r], ctrl[SP + r], ctrl[SC + r], ctrl[SK + r]));
        end
    end

    // calibration input
    always @(negedge clk) if (running) begin
        for (int r = 0; r < ROWS; r++) begin
            judge(CALIBRATION);
            if (ctrl[SK + r]) fail(CALIBRATION, $sformatf("CAL on in row %0d during a normal read", r));
        end
    end

    // one free tick on each side of GND
    always @(negedge clk) if (running) begin
        for (int r = 0; r < ROWS; r++) begin
            if (ctrl[SG + r] && !previous[SG + r]) begin
                judge(GROUND_BREAK);
                if (off_ground(previous, r))
                    fail(GROUND_BREAK, $sformatf("row %0d grounded straight from PRE, CONV or CAL", r));
            end
            if (!ctrl[SG + r] && previous[SG + r]) begin
                judge(GROUND_BREAK);
                if (off_ground(ctrl, r))
                    fail(GROUND_BREAK, $sformatf("row %0d left GND straight to PRE, CONV or CAL", r));
            end
        end
    end

    // one tick of PRE and CONV together
    int overlap [ROWS];
    always @(negedge clk) if (running) begin
        for (int r = 0; r < ROWS; r++) begin
            if (ctrl[SC + r] && !previous[SC + r]) begin
                judge(OVERLAP);
                if (!(ctrl[SP + r] && previous[SP + r]))
                    fail(OVERLAP, $sformatf("row %0d: CONV closed without PRE on across it", r));
            end
            if (ctrl[SP + r] && ctrl[SC + r]) begin
                overlap[r]++;
            end else if (overlap[r] > 0) begin
                if (overlap[r] != 1 || !ctrl[SC + r])
                    fail(OVERLAP, $sformatf("row %0d: PRE and CONV together for %0d ticks, CONV then %b",
                                            r, overlap[r], ctrl[SC + r]));
                overlap[r] = 0;
            end
        end
    end

    // feet exclusive, with a free tick between them
    always @(negedge clk) if (running) begin
        for (int c = 0; c < COLS; c++) begin
            if (ctrl[FOOT + c] != previous[FOOT + c] || ctrl[FOOTB + c] != previous[FOOTB + c])
                judge(FEET);
            if (ctrl[FOOT + c] && ctrl[FOOTB + c])
                fail(FEET, $sformatf("column %0d foot at ground and at VCS together", c));
            if (ctrl[FOOT + c] && !previous[FOOT + c] && previous[FOOTB + c])
                fail(FEET, $sformatf("column %0d foot went from VCS to ground without a break", c));
            if (ctrl[FOOTB + c] && !previous[FOOTB + c] && previous[FOOT + c])
                fail(FEET, $sformatf("column %0d foot went from ground to VCS without a break", c));
        end
    end

    // one column selected and grounded while any row is off GND
    always @(negedge clk) if (running) begin
        int selected;
        logic reading;
        reading = 1'b0;
        for (int r = 0; r < ROWS; r++) reading |= off_ground(ctrl, r);
        if (reading) begin
            judge(COLUMN_SELECT);
            selected = selected_column(ctrl);
            if (selected < 0)
                fail(COLUMN_SELECT, $sformatf("COLSEL %b is not one-hot in a read", ctrl[COLSEL +: COLS]));
            for (int c = 0; c < COLS; c++) begin
                if (c == selected && !(ctrl[FOOT + c] && !ctrl[FOOTB + c]))
                    fail(COLUMN_SELECT, $sformatf("selected column %0d foot is not at ground", c));
                if (selected >= 0 && c != selected && !(ctrl[FOOTB + c] && !ctrl[FOOT + c]))
                    fail(COLUMN_SELECT, $sformatf("unselected column %0d foot is not at VCS", c));
            end
        end
    end

    // transfers on the selected column only, after the initial reset
    always @(negedge clk) if (running && reads_started) begin
        int selected;
        selected = selected_column(ctrl);
        if (|ctrl[TX +: COLS * PDS]) begin
            judge(TRANSFER_COLUMN);
            if ($countones(ctrl[TX +: COLS * PDS]) > 1)
                fail(TRANSFER_COLUMN, $sformatf("TX %b has more than one gate on", ctrl[TX +: COLS * PDS]));
            for (int t = 0; t < COLS * PDS; t++)
                if (ctrl[TX + t] && t / PDS != selected)
                    fail(TRANSFER_COLUMN, $sformatf("TX of column %0d on with COLSEL %b", t / PDS,
                                                    ctrl[COLSEL +: COLS]));
        end
    end

    // sample windows inside CONV
    always @(negedge clk) if (running) begin
        for (int r = 0; r < ROWS; r++) begin
            int age;
            age = !ctrl[SC + r] ? -1 : (previous[SC + r] ? tick - conv_rise[r] : 0);
            for (int w = PR; w <= PS; w += ROWS) begin
                string name;
                name = (w == PR) ? "PR" : "PS";
                if (ctrl[w + r] && !previous[w + r]) begin
                    judge(SAMPLE_WINDOW);
                    if (age < PLATE + 1)
                        fail(SAMPLE_WINDOW, $sformatf("row %0d %s opened %0d ticks after CONV closed",
                                                      r, name, age));
                end
                if (!ctrl[w + r] && previous[w + r]) begin
                    judge(SAMPLE_WINDOW);
                    if (age < WINDOW_CLOSE)
                        fail(SAMPLE_WINDOW, $sformatf("row %0d %s sampled %0d ticks after CONV closed",
                                                      r, name, age));
                end
            end
        end
    end

    // auto-zero released through each signal sample
    always @(negedge clk) if (running) begin
        for (int r = 0; r < ROWS; r++) begin
            if (ctrl[PS + r] || previous[PS + r]) begin
                judge(AUTO_ZERO);
                if (ctrl[PAZ + r]) fail(AUTO_ZERO, $sformatf("row %0d PAZ on in its signal sample", r));
            end
        end
    end

    // done stays once risen, and only after the last read
    int signal_reads = 0;
    always @(negedge clk) if (running) begin
        if (done && !previous_done) begin
            judge(DONE);
            done_seen = 1'b1;
            if (signal_reads < PIXELS)
                fail(DONE, $sformatf("done rose after %0d of %0d reads", signal_reads, PIXELS));
        end
        if (!done && previous_done) begin
            judge(DONE);
            fail(DONE, "done fell");
        end
    end

    // =========================================================================
    // Read order
    // =========================================================================

    string expected [$];
    int    position = 0;
    int    reads_of [ROWS][COLS][PDS];
    int    transferred [COLS];
    bit    reset_seen [COLS * PDS];

    initial begin
        for (int k = 1; k <= PDS; k++) begin
            for (int c = 0; c < COLS; c++) begin
                for (int r = 0; r < ROWS; r++)
                    expected.push_back($sformatf("reset sample, row %0d, column %0d", r, c));
                expected.push_back($sformatf("transfer, column %0d, diode %0d", c, k));
                for (int r = 0; r < ROWS; r++)
                    expected.push_back($sformatf("signal sample, row %0d, column %0d", r, c));
                expected.push_back($sformatf("photodiode reset, column %0d, diode %0d", c, k));
            end
        end
        for (int c = 0; c < COLS; c++) transferred[c] = -1;
    end

    task automatic note_event(input string seen);
        judge(READ_ORDER);
        if (done_seen) fail(DONE, $sformatf("%s after done", seen));
        if (position >= expected.size())
            fail(READ_ORDER, $sformatf("%s after the last expected event", seen));
        else if (seen != expected[position])
            fail(READ_ORDER, $sformatf("%s where %s was due", seen, expected[position]));
        position++;
    endtask

    always @(negedge clk) if (running) begin
        int selected;
        selected = selected_column(ctrl);

        // samples, when each window closes
        for (int r = 0; r < ROWS; r++) begin
            if (!ctrl[PR + r] && previous[PR + r])
                note_event($sformatf("reset sample, row %0d, column %0d", r, selected));
            if (!ctrl[PS + r] && previous[PS + r]) begin
                note_event($sformatf("signal sample, row %0d, column %0d", r, selected));
                if (selected >= 0 && transferred[selected] >= 0)
                    reads_of[r][selected][transferred[selected]]++;
                signal_reads++;
            end
        end

        // transfer gates: a pulse that meets RST resets the photodiode
        for (int t = 0; t < COLS * PDS; t++) begin
            if (ctrl[TX + t] && |ctrl[RST +: ROWS]) reset_seen[t] = 1'b1;
            if (!ctrl[TX + t] && previous[TX + t]) begin
                if (reads_started && reset_seen[t])
                    note_event($sformatf("photodiode reset, column %0d, diode %0d", t / PDS, t % PDS + 1));
                else if (reads_started)
                    note_event($sformatf("transfer, column %0d, diode %0d", t / PDS, t % PDS + 1));
                if (reads_started && !reset_seen[t]) transferred[t / PDS] <= t % PDS;
                reset_seen[t] = 1'b0;
            end
        end
    end

    task automatic judge_order_complete();
        if (position < expected.size())
            fail(READ_ORDER, $sformatf("%0d events missing, the first %s", expected.size() - position,
                                       expected[position]));
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLS; c++)
                for (int k = 0; k < PDS; k++) begin
                    judge(READ_ORDER);
                    if (reads_of[r][c][k] != 1)
                        fail(READ_ORDER, $sformatf("row %0d, column %0d, diode %0d read %0d times",
                                                   r, c, k + 1, reads_of[r][c][k]));
                end
    endtask

    // =========================================================================
    // Pattern readout through the model
    // =========================================================================

    // FD swings 0.05 to 0.80 V, in the order of scripts/make_pattern.py
    int  swing_step [PIXELS] = '{11, 3, 14, 6, 0, 9, 15, 5, 8, 13, 2, 10, 7, 1, 12, 4};
    real aimed [ROWS][COLS][PDS];

    real fd_reset  [ROWS];
    real fd_signal [ROWS];
    int  capture_at [ROWS] = '{-1, -1};
    int  capture_column [ROWS];
    int  capture_diode [ROWS];

    int  reads [ROWS];
    real read_aim    [ROWS][COLS * PDS];
    real read_fd     [ROWS][COLS * PDS];
    real read_out    [ROWS][COLS * PDS];
    int  read_column [ROWS][COLS * PDS];
    int  read_diode  [ROWS][COLS * PDS];

    function automatic real output_of(input int row);
        return (row == 0) ? out0 : out1;
    endfunction

    // The model clears its light at time zero, so the pattern is set one step
    // later. Integration runs from the end of the initial transfer to the
    // pixel's own transfer.
    initial begin
        int index;
        real seconds;
        #1;
        index = 0;
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLS; c++)
                for (int k = 0; k < PDS; k++) begin
                    aimed[r][c][k] = 0.05 + 0.05 * swing_step[index];
                    seconds = (FIRST_TX + READ_TICKS * (COLS * k + c) - INTEGRATE) * TICK_S;
                    model.set_light(r, c, k, aimed[r][c][k] * PD_FARAD / (SHARE * seconds));
                    index++;
                end
    end

    always @(negedge clk) if (running) begin
        int selected;
        selected = selected_column(ctrl);
        for (int r = 0; r < ROWS; r++) begin
            if (!ctrl[PR + r] && previous[PR + r] && selected >= 0)
                fd_reset[r] = model.fd_of(r, selected);
            if (!ctrl[PS + r] && previous[PS + r]) begin
                capture_at[r] = tick + CAPTURE;
                capture_column[r] = selected;
                capture_diode[r] = (selected >= 0) ? transferred[selected] : -1;
                if (selected >= 0) fd_signal[r] = model.fd_of(r, selected);
            end
            if (tick == capture_at[r] && capture_column[r] >= 0 && capture_diode[r] >= 0
                    && reads[r] < COLS * PDS) begin
                read_column[r][reads[r]] = capture_column[r];
                read_diode[r][reads[r]]  = capture_diode[r];
                read_aim[r][reads[r]]    = aimed[r][capture_column[r]][capture_diode[r]];
                read_fd[r][reads[r]]     = fd_reset[r] - fd_signal[r];
                read_out[r][reads[r]]    = output_of(r);
                reads[r]++;
            end
        end
    end

    // straight line through each row's reads against the aimed swing
    task automatic judge_pattern();
        for (int r = 0; r < ROWS; r++) begin
            real n, sx, sy, sxx, sxy, gain, dark, full_scale, residual;
            judge(PATTERN);
            if (reads[r] != COLS * PDS) begin
                fail(PATTERN, $sformatf("row %0d gave %0d of %0d reads", r, reads[r], COLS * PDS));
                if (reads[r] < 2) continue;
            end

            n = reads[r];
            sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
            for (int i = 0; i < reads[r]; i++) begin
                sx  += read_aim[r][i];
                sy  += read_out[r][i];
                sxx += read_aim[r][i] * read_aim[r][i];
                sxy += read_aim[r][i] * read_out[r][i];
            end
            gain = (n * sxy - sx * sy) / (n * sxx - sx * sx);
            dark = (sy - gain * sx) / n;
            full_scale = (gain < 0.0 ? -gain : gain) * FULL_SWING;
            $display("row %0d: gain %.4f V/V, dark level %.4f V", r, gain, dark);
            if (gain < GAIN_MIN || gain > GAIN_MAX)
                fail(PATTERN, $sformatf("row %0d gain %.4f V/V outside %.2f to %.2f", r, gain,
                                        GAIN_MIN, GAIN_MAX));

            for (int i = 0; i < reads[r]; i++) begin
                judge(PATTERN);
                residual = read_out[r][i] - (dark + gain * read_aim[r][i]);
                $display("  column %0d diode %0d: aimed %.3f V, FD %.4f V, output %.4f V, off line %.3f %%",
                         read_column[r][i], read_diode[r][i] + 1, read_aim[r][i], read_fd[r][i],
                         read_out[r][i], 100.0 * residual / full_scale);
                if ((residual < 0.0 ? -residual : residual) > LINE_LIMIT * full_scale)
                    fail(PATTERN, $sformatf("row %0d column %0d diode %0d is %.4f V off the line", r,
                                            read_column[r][i], read_diode[r][i] + 1, residual));
                if (read_out[r][i] - dark <= 0.0)
                    fail(PATTERN, $sformatf("row %0d column %0d diode %0d has the wrong sign", r,
                                            read_column[r][i], read_diode[r][i] + 1));
            end
        end
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    // Reset is asserted through the nonblocking region, so that every always
    // block is already waiting for its edge.
    initial begin
        rst_n <= 1'b0;
        #(RELEASE_NS) rst_n = 1'b1;
        @(negedge clk);
        previous      = ctrl;
        previous_done = done;
        #1 running    = 1'b1;

        while (!done_seen && tick < TICK_LIMIT) @(negedge clk);
        if (!done_seen) fail(RUN, $sformatf("done never rose within %0d ticks", TICK_LIMIT));
        repeat (AFTER_DONE) @(negedge clk);
        #1 running = 1'b0;

        judge_order_complete();
        judge_pattern();
        for (int rule = KNOWN; rule < RUN; rule++)
            if (judged[rule] == 0) fail(RUN, $sformatf("rule %s judged nothing", title(rule_t'(rule))));

        for (int rule = KNOWN; rule <= RUN; rule++)
            $display("%-26s %6d judged %6d failed", title(rule_t'(rule)), judged[rule], failed[rule]);
        if (shown > SHOWN) $display("%0d failures not shown", shown - SHOWN);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
