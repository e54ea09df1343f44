// -----------------------------------------------------------------------------
// tb_bounce_logic.sv  sequence and count checks of bounce_logic
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_bounce_logic;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       rst_n;
    logic       sw = 1'b0;
    logic       rst, integ, done, max;
    logic [7:0] count;

    int failures = 0;
    int checks = 0;

    // The flag sets on edge 257, waits for the next tick and passes the
    // two-register synchroniser, so INTEG falls on the third tick after it,
    // within 24 CLK.
    localparam int OVERFLOW_EDGES   = 257;
    localparam int OVERFLOW_LATENCY = 24;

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

    always #25 clk = ~clk;

    task automatic check(input string what, input logic ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    realtime t_integ_off, t_done;
    always @(negedge integ) t_integ_off = $realtime;
    always @(posedge done)  t_done = $realtime;

    // one conversion with a given number of SW edges
    // The edges are spread over span_ns from INTEG rising; the last one may
    // fall within a few ns of INTEG's falling edge. SW stops once INTEG falls,
    // as the channel gates the comparators in HOLD.
    task automatic convert(input int edges, input int last_offset_ns,
                           input realtime span_ns = 100000.0 - 200.0);
        realtime t_integ_on, t_rst_off, t_overflow_edge;
        int given = 0;
        int expected_count;
        logic expected_max;
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        @(negedge rst);
        t_rst_off = $realtime;
        @(posedge integ);
        t_integ_on = $realtime;
        check("SETTLE lasts 40 CLK", (t_integ_on - t_rst_off) == 40 * 50);
        if (edges > 0) begin
            realtime spacing = span_ns / edges;
            for (int i = 0; i < edges; i++) begin
                if (i == edges - 1 && last_offset_ns != 0)
                    #(t_integ_on + 100000.0 + last_offset_ns - $realtime);
                else
                    #(spacing);
                if (integ !== 1'b1)
                    break;
                sw = ~sw;
                given++;
                if (given == OVERFLOW_EDGES)
                    t_overflow_edge = $realtime;
            end
        end
        wait (integ === 1'b0);

        // INTEGRATE runs its 2000 CLK unless the overflow flag ends it
        if (edges < OVERFLOW_EDGES)
            check("INTEGRATE lasts exactly 2000 CLK",
                  given == edges && (t_integ_off - t_integ_on) == 2000 * 50);
        else
            check($sformatf("INTEG falls within %0d CLK of edge %0d", OVERFLOW_LATENCY,
                            OVERFLOW_EDGES),
                  given >= OVERFLOW_EDGES && t_integ_off > t_overflow_edge &&
                  (t_integ_off - t_overflow_edge) <= OVERFLOW_LATENCY * 50 &&
                  (t_integ_off - t_integ_on) <= 2000 * 50);

        wait (done === 1'b1);
        check("DONE at least 3 CLK after INTEG falls", (t_done - t_integ_off) >= 3 * 50);
        expected_count = (edges > 255) ? 255 : edges;
        expected_max = (edges > 255);
        check($sformatf("COUNT for %0d edges", edges), count == expected_count);
        check($sformatf("MAX for %0d edges", edges), max == expected_max);
        #1000;
        // the latch is forced to the rise copy in the next RESET
        sw = 1'b0;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #120 rst_n = 1'b1;
        #200;
        check("outputs known after reset", (^{rst, integ, done, max, count}) !== 1'bx);
        check("idle holds reset", rst == 1'b1 && integ == 1'b0 && done == 1'b0);
        convert(0, 0);
        convert(1, 0);
        convert(3, 0);
        convert(10, 0);
        convert(255, 0);
        convert(256, 0);
        convert(257, 0);
        convert(600, 0);
        // full count early in the integration, one edge short of the flag and on it
        convert(256, 0, 50000.0);
        convert(257, 0, 50000.0);
        // odd count whose last edge lands just before INTEG falls
        convert(5, -5);
        $display("%0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
