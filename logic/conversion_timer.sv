// -----------------------------------------------------------------------------
// conversion_timer.sv  conversion sequencer on the 20 MHz clock
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module conversion_timer #(
    parameter int TICK_CYCLES     = 8,
    parameter int RESET_TICKS     = 5,
    parameter int SETTLE_TICKS    = 5,
    parameter int INTEGRATE_TICKS = 250,
    parameter int HOLD_TICKS      = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic overflow,
    output logic tick,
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

    // counters sized from the longest phase and the tick period
    localparam int TICK_BITS  = $clog2(INTEGRATE_TICKS);
    localparam int PHASE_BITS = $clog2(TICK_CYCLES);

    state_t                state;
    logic [TICK_BITS-1:0]  ticks;
    logic [PHASE_BITS-1:0] phase;
    logic [1:0]            start_sync;
    logic                  start_seen;
    logic [1:0]            overflow_sync;

    // ------------------------------------------------------------------------
    // CLK domain
    // ------------------------------------------------------------------------
    // START is asynchronous to CLK
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            start_seen <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_seen <= start_sync[1];
        end
    end

    wire start_edge = start_sync[1] && !start_seen;
    wire busy = (state != IDLE) && (state != READY);

    // tick phase
    // Every phase of a conversion lasts a whole number of ticks, so the
    // sequencer and the capture registers are clocked once in TICK_CYCLES,
    // and not at all between conversions.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= '0;
        else if (start_edge || !busy)
            phase <= '0;
        else
            phase <= phase + 1'b1;
    end

    wire tick_enable = start_edge || (busy && phase == PHASE_BITS'(TICK_CYCLES - 1));

    clock_gate gate (
        .clk       (clk),
        .enable    (tick_enable),
        .gated_clk (tick)
    );

    // ------------------------------------------------------------------------
    // Tick domain
    // ------------------------------------------------------------------------
    // The overflow flag is asynchronous to CLK
    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n)
            overflow_sync <= 2'b00;
        else
            overflow_sync <= {overflow_sync[0], overflow};
    end

    // sequence, with registered outputs so the analog switches see clean edges
    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            ticks <= '0;
            rst   <= 1'b1;
            integ <= 1'b0;
            done  <= 1'b0;
        end else if (start_edge) begin
            state <= RESET;
            ticks <= TICK_BITS'(RESET_TICKS - 1);
            rst   <= 1'b1;
            integ <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                RESET:
                    if (ticks == 0) begin
                        state <= SETTLE;
                        ticks <= TICK_BITS'(SETTLE_TICKS - 1);
                        rst   <= 1'b0;
                    end else
                        ticks <= ticks - 1'b1;
                SETTLE:
                    if (ticks == 0) begin
                        state <= INTEGRATE;
                        ticks <= TICK_BITS'(INTEGRATE_TICKS - 1);
                        integ <= 1'b1;
                    end else
                        ticks <= ticks - 1'b1;
                // An overflow leaves INTEGRATE as if the ticks had run out, so
                // HOLD, the capture and DONE keep their timing.
                INTEGRATE:
                    if (ticks == 0 || overflow_sync[1]) begin
                        state <= HOLD;
                        ticks <= TICK_BITS'(HOLD_TICKS - 1);
                        integ <= 1'b0;
                    end else
                        ticks <= ticks - 1'b1;
                HOLD:
                    if (ticks == 0) begin
                        state <= READY;
                        done  <= 1'b1;
                    end else
                        ticks <= ticks - 1'b1;
                default:
                    ticks <= '0;
            endcase
        end
    end

    // COUNT and MAX load on the tick that raises DONE
    assign capture = (state == HOLD) && (ticks == 0) && !start_edge;

endmodule
