// =============================================================================
// safrix_sequencer_cosim.sv      Sequencer with one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

module safrix_sequencer_cosim (
    input  logic [1:0]  din,
    output logic [30:0] dout
);

    // din[0] clock, din[1] active-low reset; dout[30] done
    safrix_sequencer sequencer (
        .clk   (din[0]),
        .rst_n (din[1]),
        .ctrl  (dout[29:0]),
        .done  (dout[30])
    );

endmodule
