// -----------------------------------------------------------------------------
// tb_reset.sv  unknown outputs of bounce_logic after reset
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

    localparam realtime CLK_PERIOD = 50.0;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       rst_n = 1'b1;
    logic       sw = 1'b0;
    logic       rst, integ, done, max;
    logic [7:0] count;

    logic       watching = 1'b0;
    int         samples = 0;
    int         unknown = 0;

    bounce_logic dut (
        .CLK   (clk),
        .START (start),
        .RST_N (rst_n),
        .SW    (sw),
        .RST   (rst),
        .INTEG (integ),
        .DONE  (done),
        .MAX   (max),
        .COUNT (count)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------------
    // Every output bit is sampled on both CLK edges and on any output change,
    // so a short unknown between edges is counted too.
    task automatic sample();
        logic [11:0] outputs;
        outputs = {rst, integ, done, max, count};
        samples++;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown++;
                $display("unknown output bit %0d at %0t", i, $time);
            end
    endtask

    always @(clk or rst or integ or done or max or count)
        if (watching) #0 sample();

    // ------------------------------------------------------------------------
    // Bounces during the integration
    // ------------------------------------------------------------------------
    // SW toggles every sw_spacing while INTEG is high and holds while it is
    // low, as the gated latch does. At 150 ns the overflow flag ends the
    // integration at the 257th edge.
    realtime sw_spacing = 700.0;

    initial forever begin
        @(posedge integ);
        while (integ) begin
            #(sw_spacing);
            if (integ) sw = ~sw;
        end
    end

    task automatic wait_done(input logic level, input int limit);
        int waited = 0;
        while (done !== level && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        if (done !== level)
            $fatal(1, "DONE did not reach %b within %0d CLK of START", level, waited);
    endtask

    task automatic convert(input realtime spacing);
        sw_spacing = spacing;
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;

        // DONE of the last result falls in RESET
        wait_done(1'b0, 8);
        wait_done(1'b1, 2200);
        $display("conversion count %0d max %b", count, max);

        // latch forced back to the rise copy for the next RESET
        sw = 1'b0;
        #(100 * CLK_PERIOD);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // registers start unknown, as at power-up
        #13 rst_n = 1'b0;
        #1 watching = 1'b1;
        #(10 * CLK_PERIOD + 7) rst_n = 1'b1;
        #(200 * CLK_PERIOD);

        convert(700.0);
        convert(150.0);
        watching = 1'b0;

        $display("reset samples = %0d", samples);
        $display("unknown outputs = %0d", unknown);
        $finish;
    end

endmodule
