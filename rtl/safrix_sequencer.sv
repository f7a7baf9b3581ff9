// =============================================================================
// safrix_sequencer.sv      Readout sequencer of the two by two slice
// =============================================================================

`timescale 1ns / 1ps

module safrix_sequencer #(
    parameter int ROWS  = 2,
    parameter int COLS  = 2,
    parameter int PDS   = 4,
    parameter int WIDTH = 30
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] ctrl,
    output logic             done
);

    `include "safrix_ctrl.svh"

    // timing in 50 ns ticks
    localparam int INIT_LEN   = 104;
    localparam int TOGGLES    = 100;
    localparam int COLSEL_LEN = 4;
    localparam int RST_LEN    = 6;
    localparam int TX_LEN     = 6;
    localparam int PDRST_LEN  = 8;
    localparam int FIRST      = 3;
    localparam int ACCESS     = 14;
    localparam int SETTLE     = 8;
    localparam int WINDOW     = 5;
    localparam int SAMPLE_AT  = 1 + SETTLE + WINDOW;
    localparam int PLATE      = 2;
    localparam int READ_LEN   = FIRST + ACCESS * ROWS + 3;

    // the tick counter holds the longest phase's length, which is a read past
    // 7 rows, because length() returns it in the same width
    localparam int LONGEST    = (READ_LEN > INIT_LEN) ? READ_LEN : INIT_LEN;
    localparam int TICK_BITS  = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        IDLE, INIT, COLUMN, RESET, READ_RESET, TRANSFER, READ_SIGNAL, PD_RESET
    } phase_t;

    phase_t phase;
    logic [TICK_BITS-1:0] tick;
    logic [$clog2(COLS)-1:0] column;
    logic [$clog2(PDS)-1:0]  diode;
    logic [WIDTH-1:0] next_ctrl;

    // phase length
    function automatic logic [TICK_BITS-1:0] length(input phase_t p);
        case (p)
            INIT:        length = INIT_LEN;
            COLUMN:      length = COLSEL_LEN;
            RESET:       length = RST_LEN;
            READ_RESET:  length = READ_LEN;
            TRANSFER:    length = TX_LEN;
            READ_SIGNAL: length = READ_LEN;
            PD_RESET:    length = PDRST_LEN;
            default:     length = 1;
        endcase
    endfunction

    // phase and position
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= IDLE;
            tick   <= '0;
            column <= '0;
            diode  <= '0;
            done   <= 1'b0;
        end else if (phase == IDLE) begin
            if (!done) begin
                phase <= INIT;
                tick  <= '0;
            end
        end else if (tick == length(phase) - 1) begin
            tick <= '0;
            case (phase)
                INIT:        phase <= COLUMN;
                COLUMN:      phase <= RESET;
                RESET:       phase <= READ_RESET;
                READ_RESET:  phase <= TRANSFER;
                TRANSFER:    phase <= READ_SIGNAL;
                READ_SIGNAL: phase <= PD_RESET;
                PD_RESET: begin
                    if (column == COLS - 1) begin
                        column <= '0;
                        if (diode == PDS - 1) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            diode <= diode + 1'b1;
                            phase <= COLUMN;
                        end
                    end else begin
                        column <= column + 1'b1;
                        phase  <= COLUMN;
                    end
                end
                default:     phase <= IDLE;
            endcase
        end else begin
            tick <= tick + 1'b1;
        end
    end

    // control word for the coming tick
    always_comb begin
        int start;
        next_ctrl = ctrl;
        case (phase)
            // the read foot opens a tick before its column goes to VCX
            IDLE: begin
                next_ctrl = '0;
                for (int c = 0; c < COLS; c++) next_ctrl[FOOTB + c] = !ctrl[FOOT + c];
                for (int r = 0; r < ROWS; r++) begin
                    next_ctrl[SG + r]  = 1'b1;
                    next_ctrl[PAZ + r] = 1'b1;
                end
            end

            INIT: begin
                for (int c = 0; c < COLS; c++) begin
                    next_ctrl[COLSEL + c] = 1'b1;
                    next_ctrl[FOOTB + c]  = 1'b0;
                    next_ctrl[FOOT + c]   = (tick >= 1);
                end
                for (int t = 0; t < COLS * PDS; t++) next_ctrl[TX + t] = (tick >= 2 && tick < 11);
                for (int r = 0; r < ROWS; r++) begin
                    next_ctrl[RST + r] = (tick >= 3 && tick < 10);
                    next_ctrl[PAZ + r] = (tick >= TOGGLES) || tick[0];
                end
            end

            // break before make on the feet
            COLUMN: begin
                for (int c = 0; c < COLS; c++) begin
                    next_ctrl[COLSEL + c] = (c == column);
                    next_ctrl[FOOT + c]   = (tick >= 1) && (c == column);
                    next_ctrl[FOOTB + c]  = (tick >= 1) && (c != column);
                end
            end

            RESET: begin
                for (int r = 0; r < ROWS; r++) next_ctrl[RST + r] = (tick < 4);
            end

            READ_RESET, READ_SIGNAL: begin
                for (int r = 0; r < ROWS; r++) begin
                    start = FIRST + ACCESS * r;

                    // ground, precharge, conveyor, ground
                    next_ctrl[SG + r] = (tick < start - 2 - ((r == 0) ? 0 : ACCESS - 2))
                                      || (tick >= start + ACCESS + 2);
                    next_ctrl[SP + r] = (tick >= start - 1 - ((r == 0) ? 0 : ACCESS - 2))
                                      && (tick < start + 1);
                    next_ctrl[SC + r] = (tick >= start) && (tick < start + ACCESS + 1);
                    next_ctrl[SK + r] = 1'b0;

                    // sample window
                    // The plate is connected PLATE ticks after the precharge
                    // release, once G has left its idle level, and tracks G
                    // until the window closes SETTLE + WINDOW ticks after the
                    // release, which takes the sample. PAZ falls first in a
                    // signal read, so the OTA output stays inside VDD.
                    if (phase == READ_RESET) begin
                        next_ctrl[PR + r] = (tick >= start + 1 + PLATE)
                                          && (tick < start + SAMPLE_AT);
                    end else begin
                        next_ctrl[PS + r] = (tick >= start + 1 + PLATE)
                                          && (tick < start + SAMPLE_AT);
                        if (tick == start + 1) next_ctrl[PAZ + r] = 1'b0;
                    end
                end
            end

            TRANSFER: begin
                for (int k = 0; k < PDS; k++)
                    next_ctrl[TX + column * PDS + k] = (k == diode) && (tick < 4);
            end

            // photodiode reset with its transfer gate open
            PD_RESET: begin
                for (int r = 0; r < ROWS; r++) begin
                    next_ctrl[PAZ + r] = 1'b1;
                    next_ctrl[RST + r] = (tick >= 1 && tick < 5);
                end
                for (int k = 0; k < PDS; k++)
                    next_ctrl[TX + column * PDS + k] = (k == diode) && (tick < 6);
            end

            default: next_ctrl = ctrl;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl <= '0;
            for (int c = 0; c < COLS; c++) ctrl[FOOTB + c] <= 1'b1;
            for (int r = 0; r < ROWS; r++) begin
                ctrl[SG + r]  <= 1'b1;
                ctrl[PAZ + r] <= 1'b1;
            end
        end else begin
            ctrl <= next_ctrl;
        end
    end

endmodule
