// -----------------------------------------------------------------------------
// supply_activity.sv  switching of the routed logic through one conversion
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module supply_activity;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       rst_n = 1'b0;
    logic       sw = 1'b0;
    logic       rst, integ, done, max;
    logic [7:0] count;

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

    // SW edges, in ns after INTEG rises, as the channel made them
    real    edges[$];
    real    offset;
    real    t_integ;
    int     file;
    string  path;

    initial begin
        if (!$value$plusargs("edges=%s", path)) begin
            $display("ERROR no +edges=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
        while ($fscanf(file, "%f", offset) == 1)
            edges.push_back(offset);
        $fclose(file);
    end

    // the dump covers INTEGRATE exactly
    initial begin
        if (!$value$plusargs("vcd=%s", path)) begin
            $display("ERROR no +vcd=FILE");
            $finish;
        end
        #500 rst_n = 1'b1;
        #510 start = 1'b1;
        #200 start = 1'b0;
        @(posedge integ);
        t_integ = $realtime;
        $dumpfile(path);
        $dumpvars(0, dut);
        fork
            foreach (edges[i]) begin
                #(edges[i] - (i == 0 ? 0.0 : edges[i - 1]));
                sw = ~sw;
            end
        join_none
        @(negedge integ);
        $dumpflush;
        $display("integrate_ns = %0.1f", $realtime - t_integ);
        $display("edges_given = %0d", edges.size());
        $finish;
    end

endmodule
