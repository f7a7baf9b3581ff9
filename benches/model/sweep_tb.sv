// =============================================================================
// sweep_tb.sv      Model over an FD sweep, driven by the sequencer
// =============================================================================

`timescale 1ns / 1ps

module sweep_tb #(
    parameter real STEP = 2.0               // model time step, ns
);

    localparam int ROWS  = 2;
    localparam int COLS  = 2;
    localparam int PDS   = 4;

    `include "safrix_ctrl.svh"
    localparam int WIDTH = CTRL_WIDTH;

    // run
    localparam int  MAX_POINTS     = 4096;
    localparam int  TICKS_PER_READ = 110;
    localparam real RELEASE_NS     = 1000.0;
    localparam real CAPTURE_NS     = 150.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [WIDTH-1:0] ctrl;
    logic done;
    real out0, out1;

    real fd_reset  [MAX_POINTS];
    real fd_signal [MAX_POINTS];
    int  points = 0;
    int  next   = 0;
    int  reads  = 0;

    safrix_sequencer #(.ROWS(ROWS), .COLS(COLS), .PDS(PDS), .WIDTH(WIDTH))
        sequencer (.clk(clk), .rst_n(rst_n), .ctrl(ctrl), .done(done));
    safrix_slice_model #(.ROWS(ROWS), .COLS(COLS), .PDS(PDS), .WIDTH(WIDTH), .STEP(STEP))
        model (.ctrl(ctrl), .out0(out0), .out1(out1));

    always #25 clk = ~clk;

    // FD pairs
    initial begin
        string path;
        int handle, count;
        real reset_level, signal_level;
        if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points file");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "no points file %s", path);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%f %f\n", reset_level, signal_level);
            if (count != 2) $fatal(1, "unreadable line in %s", path);
            if (points == MAX_POINTS) $fatal(1, "more than %0d points", MAX_POINTS);
            fd_reset[points]  = reset_level;
            fd_signal[points] = signal_level;
            points++;
        end
        $fclose(handle);
        if (points == 0) $fatal(1, "no points in %s", path);
        $display("step: %.3f", STEP);
    end

    // row 1 dark at ground, as in the transistor sweep
    initial begin
        #1;
        for (int c = 0; c < COLS; c++) model.force_levels(1, c, 0.0, 0.0);
    end

    // each new column of row 0 takes the next point
    always @(ctrl[COLSEL +: COLS]) begin
        if (rst_n && !done && $onehot(ctrl[COLSEL +: COLS]) && next < points) begin
            for (int c = 0; c < COLS; c++)
                if (ctrl[COLSEL + c]) model.force_levels(0, c, fd_reset[next], fd_signal[next]);
            next++;
        end
    end

    // output once row 0's signal sample is held
    always @(negedge ctrl[PS]) begin
        if (rst_n && reads < next) begin
            #(CAPTURE_NS);
            $display("point: %.6f %.6f %.7f", fd_reset[reads], fd_signal[reads], out0);
            reads++;
        end
    end

    // frames until every point is read
    initial begin
        int ticks;
        ticks = 0;
        #(RELEASE_NS) rst_n = 1'b1;
        while (reads < points) begin
            @(posedge clk);
            ticks++;
            if (ticks > TICKS_PER_READ * points + 2000)
                $fatal(1, "%0d of %0d points read after %0d ticks", reads, points, ticks);
            if (done) begin
                rst_n = 1'b0;
                #100 rst_n = 1'b1;
            end
        end
        #(CAPTURE_NS);
        $finish;
    end

endmodule
