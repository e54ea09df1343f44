// -----------------------------------------------------------------------------
// clock_gate.sv  latch-based gate for the sequencer clock
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // The latch is open while clk is low, so enable may settle anywhere in
    // the cycle and gated_clk still gives whole pulses.
    always_latch
        if (!clk)
            enable_latched <= enable;

    assign gated_clk = clk & enable_latched;

endmodule
