// -----------------------------------------------------------------------------
// tb_model.sv  conversions of the model under bounce_logic
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_model;

    real  ipd = 0.0;
    real  atest = 0.0;
    logic tm = 1'b0;
    logic clk = 1'b0;
    logic start = 1'b0;
    logic rst_n = 1'b0;
    logic rst;
    logic integ;
    logic sw;
    logic done;
    logic max;
    logic [7:0] count;
    real  res;

    leap_bounce_model model (
        .IPD   (ipd),
        .ATEST (atest),
        .TM    (tm),
        .RST   (rst),
        .INTEG (integ),
        .SW    (sw),
        .RES   (res)
    );

    bounce_logic logic_block (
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

    // 20 MHz
    always #25 clk = ~clk;

    // -------------------------------------------------------------------------
    // One conversion a line of +currents=FILE: TAG CURRENT [TM]
    // -------------------------------------------------------------------------
    string        file;
    integer       handle;
    integer       fields;
    integer       line_number;
    integer       conversions;
    integer       mode;
    reg [8*256:1] line;
    reg [8*64:1]  tag;
    real          current;
    real          vref;
    real          vhold;

    initial begin
        if (!$value$plusargs("currents=%s", file))
            $fatal(1, "tb_model: no +currents=FILE");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "tb_model: cannot open %0s", file);

        #500 rst_n = 1'b1;
        line_number = 0;
        conversions = 0;
        while (!$feof(handle)) begin
            line = 0;
            if ($fgets(line, handle) == 0)
                break;
            line_number = line_number + 1;
            tag = 0;
            mode = 0;
            fields = $sscanf(line, "%s %f %d", tag, current, mode);
            if (fields <= 0 || tag[8*64 -: 8] == "#" || line[8*256 -: 8] == "#")
                continue;
            if (fields < 2 || current < 0.0 || mode < 0 || mode > 1)
                $fatal(1, "tb_model: %0s line %0d is not 'TAG CURRENT [TM]'", file, line_number);

            // inputs settle before START
            tm = mode[0];
            if (tm) begin
                atest = current;
                ipd = 0.0;
            end else begin
                ipd = current;
                atest = 0.0;
            end
            #1000 start = 1'b1;
            #200 start = 1'b0;

            // reference as INTEG rises, hold read 2 us after it falls
            @(posedge integ);
            vref = res;
            @(negedge integ);
            #2000 vhold = res;
            if (done !== 1'b1 || ^count === 1'bx || max === 1'bx)
                $fatal(1, "tb_model: %0s: no result 2 us into HOLD", tag);
            $display("conversion %0s k=%0d max=%0d vref=%.9f vhold=%.9f idiode=%.6e idd=0 ipin=%.6e",
                     tag, count, max, vref, vhold, tm ? 0.0 : current, tm ? current : 0.0);
            conversions = conversions + 1;
        end
        $fclose(handle);
        if (conversions == 0)
            $fatal(1, "tb_model: %0s holds no conversion", file);
        $finish;
    end

endmodule
