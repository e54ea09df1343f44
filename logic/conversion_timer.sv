// -----------------------------------------------------------------------------
// conversion_timer.sv  conversion sequencer on the 20 MHz clock
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module conversion_timer #(
    parameter int RESET_CYCLES     = 40,
    parameter int SETTLE_CYCLES    = 40,
    parameter int INTEGRATE_CYCLES = 2000,
    parameter int CAPTURE_CYCLES   = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic overflow,
    output logic rst,
    output logic integ,
    output logic capture,
    output logic done
);

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        SETTLE,
        INTEGRATE,
        HOLD,
        READY
    } state_t;

    state_t      state;
    logic [11:0] cycles;
    logic [1:0]  start_sync;
    logic        start_seen;
    logic [1:0]  overflow_sync;

    // START and the overflow flag are asynchronous to CLK
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync    <= 2'b00;
            start_seen    <= 1'b0;
            overflow_sync <= 2'b00;
        end else begin
            start_sync    <= {start_sync[0], start};
            start_seen    <= start_sync[1];
            overflow_sync <= {overflow_sync[0], overflow};
        end
    end

    wire start_edge = start_sync[1] && !start_seen;

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            cycles <= '0;
        end else if (start_edge) begin
            state  <= RESET;
            cycles <= 12'(RESET_CYCLES - 1);
        end else begin
            case (state)
                RESET:
                    if (cycles == 0) begin
                        state  <= SETTLE;
                        cycles <= 12'(SETTLE_CYCLES - 1);
                    end else
                        cycles <= cycles - 1'b1;
                SETTLE:
                    if (cycles == 0) begin
                        state  <= INTEGRATE;
                        cycles <= 12'(INTEGRATE_CYCLES - 1);
                    end else
                        cycles <= cycles - 1'b1;
                // An overflow leaves INTEGRATE as if the cycles had run out, so
                // HOLD, the capture and DONE keep their timing.
                INTEGRATE:
                    if (cycles == 0 || overflow_sync[1]) begin
                        state  <= HOLD;
                        cycles <= 12'(CAPTURE_CYCLES - 1);
                    end else
                        cycles <= cycles - 1'b1;
                HOLD:
                    if (cycles == 0)
                        state <= READY;
                    else
                        cycles <= cycles - 1'b1;
                default:
                    cycles <= '0;
            endcase
        end
    end

    // registered outputs, so the analog switches see clean edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst     <= 1'b1;
            integ   <= 1'b0;
            capture <= 1'b0;
            done    <= 1'b0;
        end else begin
            rst     <= (state == IDLE) || (state == RESET);
            integ   <= (state == INTEGRATE);
            capture <= (state == HOLD) && (cycles == 0);
            done    <= (state == READY);
        end
    end

endmodule
