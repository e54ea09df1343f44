// -----------------------------------------------------------------------------
// tb_model_logic.sv  self-checking bench of bounce_logic around the model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_model_logic;

    localparam realtime CLK_PERIOD          = 50.0;
    localparam int      RESET_CYCLES        = 40;
    localparam int      SETTLE_CYCLES       = 40;
    localparam int      INTEG_CYCLES        = 2000;
    localparam real     TRAVERSAL_V         = 1.0;
    localparam real     REBUILD_TOLERANCE_V = 2.0e-3;

    // The flag sets on SW edge 257, waits for the next tick and passes the
    // two-register synchroniser, so INTEG falls on the third tick after it,
    // within 24 CLK.
    localparam int      OVERFLOW_EDGES      = 257;
    localparam int      OVERFLOW_LATENCY    = 24;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       rst_n = 1'b0;
    real        ipd = 0.0;
    real        atest = 0.0;
    logic       tm = 1'b0;
    logic       sw;
    real        res;
    logic       rst, integ, done, max;
    logic [7:0] count;

    int checks = 0;
    int failures = 0;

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

    leap_bounce_model model (
        .IPD   (ipd),
        .ATEST (atest),
        .TM    (tm),
        .RST   (rst),
        .INTEG (integ),
        .SW    (sw),
        .RES   (res)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // ------------------------------------------------------------------------
    // Model parameters
    // ------------------------------------------------------------------------
    // The expected results assume the design values: unit copy ratios, ideal
    // trip points, no leakage or switch charge, and a loop delay that the lead
    // cancels exactly, so every traversal is exactly 1 V.
    real c_int;

    function automatic bit near(input real a, input real b);
        near = (a - b < 1.0e-15 * (1.0 + (b < 0 ? -b : b))) &&
               (b - a < 1.0e-15 * (1.0 + (b < 0 ? -b : b)));
    endfunction

    localparam int PARAMETERS = 18;
    string names [PARAMETERS] = '{"c_int", "r_lead", "t_integrator", "a_rise", "a_fall",
                                  "i_leak_vg", "i_leak_in", "v_oh", "v_ol", "v_offset",
                                  "t_vth_slow", "t_vth_fast", "t_vtl_slow", "t_vtl_fast",
                                  "q_reset", "q_hold", "vtl", "vth"};
    real   values [PARAMETERS];
    bit    seen [PARAMETERS];

    function automatic real value_of(input string name);
        value_of = 0.0;
        for (int i = 0; i < PARAMETERS; i++)
            if (names[i] == name) value_of = values[i];
    endfunction

    task automatic read_design_values();
        string  file;
        string  line;
        string  name;
        integer handle;
        real    value;
        real    lead;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "tb_model_logic: no +params=FILE");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "tb_model_logic: cannot open %0s", file);
        while ($fgets(line, handle) != 0)
            if ($sscanf(line, "%s %f", name, value) == 2 && name.substr(0, 0) != "#")
                for (int i = 0; i < PARAMETERS; i++)
                    if (names[i] == name) begin
                        values[i] = value;
                        seen[i] = 1'b1;
                    end
        $fclose(handle);
        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i])
                $fatal(1, "tb_model_logic: %0s lacks %0s", file, names[i]);

        c_int = value_of("c_int");
        lead = value_of("r_lead") * c_int - value_of("t_integrator");
        if (c_int <= 0.0 || value_of("a_rise") != 1.0 || value_of("a_fall") != 1.0 ||
            value_of("i_leak_vg") != 0.0 || value_of("i_leak_in") != 0.0 ||
            value_of("v_oh") != 0.0 || value_of("v_ol") != 0.0 || value_of("v_offset") != 0.0 ||
            value_of("q_reset") != 0.0 || value_of("q_hold") != 0.0 ||
            !near(value_of("vth") - value_of("vtl"), TRAVERSAL_V) ||
            !near(value_of("t_vth_slow"), lead) || !near(value_of("t_vth_fast"), lead) ||
            !near(value_of("t_vtl_slow"), lead) || !near(value_of("t_vtl_fast"), lead))
            $fatal(1, "tb_model_logic: %0s does not hold the design values", file);
    endtask

    // ------------------------------------------------------------------------
    // Edge times and residue reads
    // ------------------------------------------------------------------------
    realtime t_start, t_rst_fall, t_integ_rise, t_integ_fall, t_done;
    real     res_reference, res_hold;
    int      sw_edges;
    realtime t_overflow_edge;

    always @(posedge start) t_start = $realtime;
    always @(negedge rst)   t_rst_fall = $realtime;
    always @(negedge integ) t_integ_fall = $realtime;
    always @(posedge done)  t_done = $realtime;

    realtime t_result;
    always @(count or max) t_result = $realtime;

    always @(posedge integ) begin
        t_integ_rise = $realtime;
        sw_edges = 0;
        t_overflow_edge = -1.0;
    end

    always @(sw)
        if (integ === 1'b1) begin
            sw_edges++;
            if (sw_edges == OVERFLOW_EDGES) t_overflow_edge = $realtime;
        end

    // RES at the end of SETTLE, half a CLK before INTEG rises
    bit settling = 1'b0;

    always @(negedge rst)   settling = 1'b1;
    always @(posedge integ) settling = 1'b0;
    always @(posedge rst)   settling = 1'b0;

    always @(negedge clk)
        if (settling) res_reference = res;

    // RES 2 us into the hold
    always @(negedge integ) begin
        #2000;
        res_hold = res;
    end

    // ------------------------------------------------------------------------
    // Sequencing helpers
    // ------------------------------------------------------------------------
    // A conversion that never starts or never ends is a failure, not a stop.
    // RST_N then clears the logic, and the rest of that case is skipped.
    bit lost = 1'b0;

    task automatic recover(input string what);
        check(what, 1'b0);
        lost = 1'b1;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
    endtask

    // Each case must end within four conversions, so a wait on an edge that
    // never comes stops the bench instead of hanging it.
    realtime deadline = 0;

    task automatic begin_case();
        lost = 1'b0;
        deadline = $realtime + 4 * (RESET_CYCLES + SETTLE_CYCLES + INTEG_CYCLES) * CLK_PERIOD;
    endtask

    always begin
        #10000;
        if (deadline > 0 && $realtime > deadline)
            $fatal(1, "tb_model_logic: a case ran past its deadline at %0t", $time);
    end

    // DONE from an earlier result must fall before a new one is awaited
    task automatic await_conversion(input string name);
        int cycles = 0;
        while (!lost && (done !== 1'b0 || rst !== 1'b1) && cycles < 8) begin
            @(negedge clk);
            cycles++;
        end
        if (!lost && (done !== 1'b0 || rst !== 1'b1))
            recover($sformatf("%s: START began no conversion", name));
    endtask

    task automatic pulse_start(input string name);
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        await_conversion(name);
    endtask

    task automatic wait_for_done(input string name);
        int cycles = 0;
        while (!lost && done !== 1'b1 &&
               cycles < 2 * (RESET_CYCLES + SETTLE_CYCLES + INTEG_CYCLES)) begin
            @(posedge clk);
            cycles++;
        end
        if (!lost && done !== 1'b1)
            recover($sformatf("%s: no DONE within %0d CLK", name, cycles));
        #1;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    function automatic int cycles_between(input realtime from, input realtime to);
        cycles_between = $rtoi((to - from) / CLK_PERIOD + 0.5);
    endfunction

    // current that ends the integration on a traversal fraction
    function automatic real current_for(input real traversals);
        current_for = traversals * TRAVERSAL_V * c_int / (INTEG_CYCLES * CLK_PERIOD * 1.0e-9);
    endfunction

    // current whose k-th turn lands offset_ns before INTEG falls
    function automatic real current_for_turn(input int k, input real offset_ns);
        current_for_turn = k * TRAVERSAL_V * c_int /
                           ((INTEG_CYCLES * CLK_PERIOD - offset_ns) * 1.0e-9);
    endfunction

    // ------------------------------------------------------------------------
    // Result checks
    // ------------------------------------------------------------------------
    // The expected edge count comes from the current over the full 2000 CLK,
    // and COUNT and MAX follow it. Below 257 edges INTEGRATE must run its
    // 2000 CLK, and the rebuilt VR from COUNT and the residue must match the
    // charge integrated while INTEG was high. From 257 edges on, the overflow
    // flag must end INTEGRATE early.
    task automatic check_result(input string name);
        real     integ_s;
        real     charge_v;
        int      expected_edges;
        int      expected_count;
        bit      expected_max;
        real     residue;
        real     rebuilt;

        if (lost) return;

        // The residue is read 2 us into the hold. A negative delay would be
        // taken as a very long one, so it is never given.
        if ($realtime - t_integ_fall < 2100)
            #(2100 - ($realtime - t_integ_fall));

        integ_s = (t_integ_fall - t_integ_rise) * 1.0e-9;
        charge_v = ipd * integ_s / c_int;
        expected_edges = $rtoi($floor(ipd * INTEG_CYCLES * CLK_PERIOD * 1.0e-9 / c_int /
                                      TRAVERSAL_V));
        expected_count = expected_edges > 255 ? 255 : expected_edges;
        expected_max = expected_edges > 255;

        check($sformatf("%s: SETTLE lasts %0d CLK", name, SETTLE_CYCLES),
              cycles_between(t_rst_fall, t_integ_rise) == SETTLE_CYCLES);
        if (expected_edges < OVERFLOW_EDGES)
            check($sformatf("%s: INTEGRATE lasts %0d CLK", name, INTEG_CYCLES),
                  cycles_between(t_integ_rise, t_integ_fall) == INTEG_CYCLES);
        else
            check($sformatf("%s: INTEG falls within %0d CLK of SW edge %0d", name,
                            OVERFLOW_LATENCY, OVERFLOW_EDGES),
                  t_overflow_edge >= 0 && t_integ_fall > t_overflow_edge &&
                  t_integ_fall - t_overflow_edge <= OVERFLOW_LATENCY * CLK_PERIOD &&
                  cycles_between(t_integ_rise, t_integ_fall) <= INTEG_CYCLES);
        check($sformatf("%s: DONE at least 3 CLK after INTEG falls", name),
              t_done - t_integ_fall >= 3 * CLK_PERIOD);
        check($sformatf("%s: COUNT and MAX move no sooner than 3 CLK after INTEG falls", name),
              t_result < t_integ_rise || t_result - t_integ_fall >= 3 * CLK_PERIOD);
        check($sformatf("%s: COUNT %0d, expected %0d (model SW edges %0d)", name, count,
                        expected_count, sw_edges), count == expected_count);
        check($sformatf("%s: MAX %b, expected %b", name, max, expected_max),
              max == expected_max);

        if (!expected_max) begin
            residue = res_hold - res_reference;
            rebuilt = (count % 2 == 0) ? count + residue : count + 1 - residue;
            check($sformatf("%s: rebuilt %.5f V, expected %.5f V", name, rebuilt, charge_v),
                  rebuilt - charge_v <= REBUILD_TOLERANCE_V && charge_v - rebuilt <= REBUILD_TOLERANCE_V);
        end
    endtask

    // START latency: two synchroniser stages, RESET, then SETTLE
    task automatic check_start_latency(input string name);
        int latency;
        if (lost) return;
        latency = cycles_between(t_start, t_integ_rise);
        check($sformatf("%s: INTEG rises %0d CLK after START", name, latency),
              latency >= RESET_CYCLES + SETTLE_CYCLES + 2 &&
              latency <= RESET_CYCLES + SETTLE_CYCLES + 5);
    endtask

    task automatic convert(input string name, input real current);
        begin_case();
        ipd = current;
        pulse_start(name);
        wait_for_done(name);
        check_result(name);
        check_start_latency(name);
    endtask

    // a second START during a phase restarts the conversion from RESET
    task automatic restart(input string name, input real current, input string phase,
                           input int cycles_into);
        begin_case();
        ipd = current;
        pulse_start(name);
        if (phase == "RESET")
            @(posedge clk);
        else if (phase == "INTEGRATE")
            @(posedge integ);
        else if (phase == "HOLD")
            @(negedge integ);
        else if (phase == "READY")
            @(posedge done);
        else
            $fatal(1, "tb_model_logic: no phase %s", phase);
        wait_cycles(cycles_into);
        pulse_start(name);
        #(4 * CLK_PERIOD);
        check($sformatf("%s: RST asserted after START in %s", name, phase),
              rst === 1'b1 && integ === 1'b0 && done === 1'b0);
        wait_for_done(name);
        check_result(name);
        check_start_latency(name);
    endtask

    // START held high starts one conversion only
    int integrations = 0;
    always @(posedge integ) integrations++;

    task automatic start_held(input string name, input real current);
        begin_case();
        ipd = current;
        @(negedge clk) start = 1'b1;
        await_conversion(name);
        integrations = 0;
        wait_for_done(name);
        check_result(name);
        check_start_latency(name);
        wait_cycles(200);
        check($sformatf("%s: one integration, %0d seen", name, integrations),
              integrations == 1 && done === 1'b1 && rst === 1'b0);
        start = 1'b0;
        wait_cycles(10);
    endtask

    // light that goes dark after a given SW edge, early in INTEGRATE
    // Below 257 edges the overflow must not end INTEGRATE, however early the
    // edges come. The charge check is left out, because the current steps.
    task automatic light_off(input string name, input real current, input int edges);
        begin_case();
        ipd = current;
        pulse_start(name);
        @(posedge integ);
        wait (sw_edges == edges || integ !== 1'b1);
        ipd = 0.0;
        wait_for_done(name);
        if (lost) return;
        check($sformatf("%s: INTEGRATE lasts %0d CLK", name, INTEG_CYCLES),
              cycles_between(t_integ_rise, t_integ_fall) == INTEG_CYCLES);
        check($sformatf("%s: COUNT %0d, expected %0d", name, count, edges > 255 ? 255 : edges),
              count == (edges > 255 ? 255 : edges));
        check($sformatf("%s: MAX %b, expected %b", name, max, edges > 255),
              max == (edges > 255));
    endtask

    // RST_N pulled low while a conversion runs
    task automatic system_reset(input string name, input real current, input int cycles_into);
        begin_case();
        ipd = current;
        pulse_start(name);
        @(posedge integ);
        wait_cycles(cycles_into);
        #7 rst_n = 1'b0;
        #1;
        check($sformatf("%s: outputs cleared at once by RST_N", name),
              rst === 1'b1 && integ === 1'b0 && done === 1'b0 && count === 8'd0 && max === 1'b0);
        wait_cycles(5);
        #11 rst_n = 1'b1;
        wait_cycles(100);
        check($sformatf("%s: idle after RST_N rises", name),
              rst === 1'b1 && integ === 1'b0 && done === 1'b0 && count === 8'd0 && max === 1'b0);
        convert({name, ", next conversion"}, current);
    endtask

    // RST_N pulled low while a result is held
    task automatic reset_result(input string name, input real current);
        convert(name, current);
        wait_cycles(10);
        #3 rst_n = 1'b0;
        #1;
        check($sformatf("%s: result cleared by RST_N", name),
              rst === 1'b1 && done === 1'b0 && count === 8'd0 && max === 1'b0);
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(10);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        read_design_values();
        #(3 * CLK_PERIOD + 9) rst_n = 1'b1;
        wait_cycles(20);

        // even and odd counts, residue away from one half
        convert("0.3 traversal", current_for(0.3));
        convert("1.3 traversals", current_for(1.3));
        convert("2.7 traversals", current_for(2.7));
        convert("3.3 traversals", current_for(3.3));
        convert("10.7 traversals", current_for(10.7));
        convert("37.3 traversals", current_for(37.3));
        convert("100.3 traversals", current_for(100.3));
        convert("127.7 traversals", current_for(127.7));

        // near full scale and past it
        convert("253.3 traversals", current_for(253.3));
        convert("254.7 traversals", current_for(254.7));
        convert("255.3 traversals", current_for(255.3));
        convert("255.7 traversals", current_for(255.7));
        convert("256.3 traversals", current_for(256.3));
        convert("257.7 traversals", current_for(257.7));
        convert("300.5 traversals", current_for(300.5));
        convert("511.5 traversals", current_for(511.5));
        convert("512.5 traversals", current_for(512.5));
        convert("999.5 traversals", current_for(999.5));

        // a turn within 20 ns of INTEG falling, on each threshold
        convert("turn 5, 10 ns before INTEG falls", current_for_turn(5, 10.0));
        convert("turn 5, 10 ns after INTEG falls", current_for_turn(5, -10.0));
        convert("turn 6, 10 ns before INTEG falls", current_for_turn(6, 10.0));
        convert("turn 6, 10 ns after INTEG falls", current_for_turn(6, -10.0));
        convert("turn 101, 4 ns before INTEG falls", current_for_turn(101, 4.0));
        convert("turn 101, 4 ns after INTEG falls", current_for_turn(101, -4.0));
        convert("turn 254, 15 ns before INTEG falls", current_for_turn(254, 15.0));
        convert("turn 255, 15 ns before INTEG falls", current_for_turn(255, 15.0));
        convert("turn 256, 15 ns before INTEG falls", current_for_turn(256, 15.0));
        convert("turn 256, 15 ns after INTEG falls", current_for_turn(256, -15.0));
        convert("turn 257, 410 ns before INTEG falls", current_for_turn(257, 410.0));
        convert("turn 257, 15 ns before INTEG falls", current_for_turn(257, 15.0));
        convert("turn 257, 15 ns after INTEG falls", current_for_turn(257, -15.0));

        // edges 255 and 256 early, then dark
        light_off("255 edges, then dark", current_for(400.5), 255);
        light_off("256 edges, then dark", current_for(400.5), 256);

        // START again in each phase
        restart("START in RESET", current_for(7.3), "RESET", 20);
        restart("START in INTEGRATE", current_for(7.3), "INTEGRATE", 1000);
        restart("START in INTEGRATE near overflow", current_for(400.5), "INTEGRATE", 1200);
        restart("START after an overflow", current_for(400.5), "HOLD", 1);
        restart("START as INTEG falls", current_for(8.7), "HOLD", 0);
        restart("START in HOLD before DONE", current_for(8.3), "HOLD", 2);
        restart("START after DONE", current_for(9.3), "READY", 5);
        start_held("START held high", current_for(5.7));

        // RST_N low mid-conversion and over a held result
        system_reset("RST_N in INTEGRATE", current_for(12.7), 700);
        system_reset("RST_N in INTEGRATE near overflow", current_for(600.5), 800);
        reset_result("RST_N over MAX", current_for(300.5));

        $display("bench checks = %0d", checks);
        $display("bench failures = %0d", failures);
        $finish;
    end

endmodule
