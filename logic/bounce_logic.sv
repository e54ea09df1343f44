// -----------------------------------------------------------------------------
// bounce_logic.sv  sequencer and bounce counter of the channel
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module bounce_logic (
    input  logic       CLK,
    input  logic       START,
    input  logic       RST_N,
    input  logic       SW,
    output logic       RST,
    output logic       INTEG,
    output logic       DONE,
    output logic       MAX,
    output logic [7:0] COUNT
);

    logic tick;
    logic capture;
    logic overflow;

    conversion_timer timer (
        .clk      (CLK),
        .rst_n    (RST_N),
        .start    (START),
        .overflow (overflow),
        .tick     (tick),
        .rst      (RST),
        .integ    (INTEG),
        .capture  (capture),
        .done     (DONE)
    );

    bounce_counter counter (
        .tick     (tick),
        .clear    (RST),
        .sw       (SW),
        .capture  (capture),
        .count    (COUNT),
        .max      (MAX),
        .overflow (overflow)
    );

endmodule
