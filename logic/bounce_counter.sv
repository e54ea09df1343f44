// -----------------------------------------------------------------------------
// bounce_counter.sv  saturating count of the bounce edges
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module bounce_counter (
    input  logic       tick,
    input  logic       clear,
    input  logic       sw,
    input  logic       capture,
    output logic [7:0] count,
    output logic       max,
    output logic       overflow
);

    logic [7:0] rises;
    logic [1:0] sw_sync;

    // SW domain
    // The rising edges of SW itself clock this register. A synchroniser on
    // CLK would alias once SW toggles near a multiple of CLK, and a bright
    // scene would then read dark.
    always_ff @(posedge sw or posedge clear) begin
        if (clear)
            rises <= '0;
        else if (rises != 8'hFF)
            rises <= rises + 1'b1;
    end

    // overflow flag
    // At 128 rises k is still 255 or 256, so the flag waits for the 129th
    // rise (edge 257), after which MAX is certain. It rises once per
    // conversion and is synchronised to the tick by the timer.
    always_ff @(posedge sw or posedge clear) begin
        if (clear)
            overflow <= 1'b0;
        else if (rises == 8'd128)
            overflow <= 1'b1;
    end

    // tick domain
    // SW enters the count through a synchroniser, so that it stays a clock
    // only. Capture comes three ticks after INTEG falls, when rises and the
    // synchronised SW have held still for two ticks.
    always_ff @(posedge tick or posedge clear) begin
        if (clear)
            sw_sync <= 2'b00;
        else
            sw_sync <= {sw_sync[0], sw};
    end

    // edges = 2 x rises - SW
    wire [8:0] edges = {rises, 1'b0} - {8'd0, sw_sync[1]};

    always_ff @(posedge tick or posedge clear) begin
        if (clear) begin
            count <= '0;
            max   <= 1'b0;
        end else if (capture) begin
            count <= edges[8] ? 8'hFF : edges[7:0];
            max   <= edges[8];
        end
    end

endmodule
