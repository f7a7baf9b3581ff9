// =============================================================================
// safrix_sequencer_reset_tb.sv      Sequencer outputs known from reset onwards
// =============================================================================

`timescale 1ns / 1ps

module safrix_sequencer_reset_tb;

    localparam int  WIDTH    = 30;
    localparam int  OUTPUTS  = WIDTH + 1;
    localparam int  CASES    = 2;
    localparam real RESET_NS = 1010.0;
    localparam int  CLOCKS   = 300;

    logic rst_n;
    logic clock    = 1'b0;
    logic released = 1'b0;
    logic [WIDTH-1:0] ctrl [CASES];
    logic done [CASES];

    always #25 clock = ~clock;

    // case 0 clocked through reset, case 1 with its clock held low until release
    wire clock_running = clock;
    wire clock_stopped = clock & released;

    safrix_sequencer running (.clk(clock_running), .rst_n(rst_n), .ctrl(ctrl[0]), .done(done[0]));
    safrix_sequencer stopped (.clk(clock_stopped), .rst_n(rst_n), .ctrl(ctrl[1]), .done(done[1]));

    // =========================================================================
    // Checks
    // =========================================================================

    bit seen [CASES][OUTPUTS];
    int unknown = 0;
    int checks  = 0;

    function automatic string case_name(input int index);
        return (index == 0) ? "clock running in reset" : "clock stopped in reset";
    endfunction

    function automatic string bit_name(input int index);
        if (index == WIDTH) return "done";
        if (index < 2)      return $sformatf("COLSEL[%0d]", index);
        if (index < 4)      return $sformatf("FOOT[%0d]", index - 2);
        if (index < 6)      return $sformatf("FOOTB[%0d]", index - 4);
        if (index < 8)      return $sformatf("RST[%0d]", index - 6);
        if (index < 16)     return $sformatf("TX[%0d]", index - 8);
        if (index < 18)     return $sformatf("SG[%0d]", index - 16);
        if (index < 20)     return $sformatf("SP[%0d]", index - 18);
        if (index < 22)     return $sformatf("SC[%0d]", index - 20);
        if (index < 24)     return $sformatf("SK[%0d]", index - 22);
        if (index < 26)     return $sformatf("PAZ[%0d]", index - 24);
        if (index < 28)     return $sformatf("PR[%0d]", index - 26);
        return $sformatf("PS[%0d]", index - 28);
    endfunction

    // each output bit is counted once, the first time it is x or z
    task automatic check(input string when);
        logic [OUTPUTS-1:0] word;
        for (int k = 0; k < CASES; k++) begin
            word = {done[k], ctrl[k]};
            checks++;
            for (int i = 0; i < OUTPUTS; i++) begin
                if (word[i] !== 1'b0 && word[i] !== 1'b1 && !seen[k][i]) begin
                    seen[k][i] = 1'b1;
                    unknown++;
                    $display("UNKNOWN %s: %s is %b %s", case_name(k), bit_name(i), word[i], when);
                end
            end
        end
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    // Reset is asserted through the nonblocking region, so that both
    // sequencers are already waiting for its edge. A declaration initialiser
    // gives no edge, and with a stopped clock the outputs would stay x.
    initial begin
        rst_n <= 1'b0;
        #(RESET_NS) check("at the end of reset");

        // released with the clock low, so the stopped clock starts on a rising edge
        released = 1'b1;
        rst_n = 1'b1;

        for (int n = 1; n <= CLOCKS; n++) begin
            @(negedge clock);
            check($sformatf("after clock %0d", n));
        end

        if (checks != CASES * (CLOCKS + 1)) $fatal(1, "%0d checks run of %0d", checks, CASES * (CLOCKS + 1));
        $display("%0d checks of %0d output bits in %0d cases", checks / CASES, OUTPUTS, CASES);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
