// -----------------------------------------------------------------------------
// bounce_counter.sv  saturating count of the bounce edges
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module bounce_counter (
    input  logic       clk,
    input  logic       clear,
    input  logic       sw,
    input  logic       capture,
    output logic [7:0] count,
    output logic       max,
    output logic       overflow
);

    logic [7:0] rises;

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
    // conversion and is synchronised to CLK by the timer.
    always_ff @(posedge sw or posedge clear) begin
        if (clear)
            overflow <= 1'b0;
        else if (rises == 8'd128)
            overflow <= 1'b1;
    end

    // edges = 2 x rises - SW, taken once SW is frozen
    wire [8:0] edges = {rises, 1'b0} - {8'd0, sw};

    // CLK domain
    // capture comes at least 3 CLK after INTEG falls, so rises and SW are
    // static when they are sampled here
    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            count <= '0;
            max   <= 1'b0;
        end else if (capture) begin
            count <= edges[8] ? 8'hFF : edges[7:0];
            max   <= edges[8];
        end
    end

endmodule
