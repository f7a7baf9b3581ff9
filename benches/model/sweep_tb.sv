// =============================================================================
// sweep_tb.sv      Model over the FD sweep, driven by the sequencer
// =============================================================================

`timescale 1ns / 1ps

module sweep_tb;

    localparam int MAX_POINTS = 64;
    localparam int MAX_TICKS  = 200000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [29:0] ctrl;
    logic done;
    real out0, out1;

    real fd_reset  [MAX_POINTS];
    real fd_signal [MAX_POINTS];
    int  points = 0;
    int  next = 0;
    int  reads = 0;
    int  column [MAX_POINTS];

    safrix_sequencer  sequencer (.clk(clk), .rst_n(rst_n), .ctrl(ctrl), .done(done));
    safrix_slice_model model (.ctrl(ctrl), .out0(out0), .out1(out1));

    always #25 clk = ~clk;

    // FD pairs of the transistor sweep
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
    end

    // row 1 stays dark at ground, as in the transistor sweep
    initial begin
        #1;
        for (int c = 0; c < 2; c++) model.force_levels(1, c, 0.0, 0.0);
    end

    // each new column of row 0 takes the next sweep point
    always @(ctrl[1:0]) begin
        if (rst_n && !done && $onehot(ctrl[1:0]) && next < points) begin
            model.force_levels(0, ctrl[1] ? 1 : 0, fd_reset[next], fd_signal[next]);
            column[next] = ctrl[1] ? 1 : 0;
            next++;
        end
    end

    // output after row 0's signal sample
    always @(negedge ctrl[28]) begin
        if (rst_n && reads < next) begin
            #300;
            $display("point: %.6f %.6f %.6f", fd_reset[reads], fd_signal[reads], out0);
            reads++;
        end
    end

    // frames until every point is read
    initial begin
        int ticks;
        ticks = 0;
        #1000 rst_n = 1'b1;
        while (reads < points) begin
            @(posedge clk);
            ticks++;
            if (ticks == MAX_TICKS) $fatal(1, "sweep stopped after %0d ticks", ticks);
            if (done) begin
                rst_n = 1'b0;
                #100 rst_n = 1'b1;
            end
        end
        $finish;
    end

endmodule
