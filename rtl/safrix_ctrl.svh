// =============================================================================
// safrix_ctrl.svh      Control word layout of the readout sequencer
// =============================================================================

// Included inside a module that has ROWS, COLS and PDS. Each field holds one
// bit a row or a column; TX holds one a column and photodiode.
localparam int COLSEL = 0;
localparam int FOOT   = COLSEL + COLS;
localparam int FOOTB  = FOOT + COLS;
localparam int RST    = FOOTB + COLS;
localparam int TX     = RST + ROWS;
localparam int SG     = TX + COLS * PDS;
localparam int SP     = SG + ROWS;
localparam int SC     = SP + ROWS;
localparam int SK     = SC + ROWS;
localparam int PAZ    = SK + ROWS;
localparam int PR     = PAZ + ROWS;
localparam int PS     = PR + ROWS;
localparam int CTRL_WIDTH = PS + ROWS;
