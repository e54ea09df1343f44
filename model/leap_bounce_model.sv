// -----------------------------------------------------------------------------
// leap_bounce_model.sv  real-number model of the analog channel
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module leap_bounce_model (
    input  real  IPD,    // photodiode current into the channel, A (dark current included)
    input  real  ATEST,  // tester current, A, used when TM = 1
    input  logic TM,
    input  logic RST,
    input  logic INTEG,
    output logic SW,
    output real  RES     // residue voltage, V
);

    // -------------------------------------------------------------------------
    // Parameters, SI units, from +params=FILE
    // -------------------------------------------------------------------------
    localparam int COUNT = 19;

    real c_int;          // integration capacitance, F
    real r_lead;         // lead resistor in series with the MIM, ohm
    real t_integrator;   // integrator slope error as an equivalent delay, s
    real a_rise;         // rise copy over input current
    real a_fall;         // fall copy over input current
    real i_leak_vg;      // leakage into VG, A
    real i_leak_in;      // leakage into the input node, A
    real v_oh;           // upper trip point less VTH, V
    real v_ol;           // lower trip point less VTL, V
    real v_offset;       // integrator offset, VG less VTL, V
    real t_vth_slow;     // loop delay at VTH, 0.1 V/us, s
    real t_vth_fast;     // loop delay at VTH, 1 V/us, s
    real t_vtl_slow;     // loop delay at VTL, 0.1 V/us, s
    real t_vtl_fast;     // loop delay at VTL, 1 V/us, s
    real q_reset;        // charge into VG as the reset switch opens, C
    real q_hold;         // charge into VG as the hold switch opens, C
    real vtl;            // lower threshold, V
    real vth;            // upper threshold, V
    real vdd;            // supply, V

    logic loaded = 1'b0;

    string NAMES [COUNT] = '{
        "c_int", "r_lead", "t_integrator", "a_rise", "a_fall", "i_leak_vg",
        "i_leak_in", "v_oh", "v_ol", "v_offset", "t_vth_slow", "t_vth_fast",
        "t_vtl_slow", "t_vtl_fast", "q_reset", "q_hold", "vtl", "vth", "vdd"};

    task automatic read_parameters;
        string  file;
        string  line;
        string  name;
        string  extra;
        integer handle;
        integer line_number;
        integer fields;
        integer index;
        real    value;
        real    values [COUNT];
        bit     seen [COUNT];
        begin
            for (int i = 0; i < COUNT; i++)
                seen[i] = 1'b0;
            if (!$value$plusargs("params=%s", file))
                $fatal(1, "leap_bounce_model: no +params=FILE");
            handle = $fopen(file, "r");
            if (handle == 0)
                $fatal(1, "leap_bounce_model: cannot open %0s", file);

            line_number = 0;
            while (!$feof(handle)) begin
                line = "";
                if ($fgets(line, handle) == 0)
                    break;
                line_number = line_number + 1;
                name = "";
                extra = "";
                fields = $sscanf(line, "%s %f %s", name, value, extra);
                if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                    continue;
                if (fields != 2)
                    $fatal(1, "leap_bounce_model: %0s line %0d is not 'name value'", file, line_number);
                index = -1;
                for (int i = 0; i < COUNT; i++)
                    if (name == NAMES[i])
                        index = i;
                if (index < 0)
                    $fatal(1, "leap_bounce_model: %0s line %0d names no parameter: %0s", file, line_number, name);
                if (seen[index])
                    $fatal(1, "leap_bounce_model: %0s line %0d repeats %0s", file, line_number, name);
                values[index] = value;
                seen[index] = 1'b1;
            end
            $fclose(handle);
            for (int i = 0; i < COUNT; i++)
                if (!seen[i])
                    $fatal(1, "leap_bounce_model: %0s lacks %0s", file, NAMES[i]);

            c_int        = values[0];
            r_lead       = values[1];
            t_integrator = values[2];
            a_rise       = values[3];
            a_fall       = values[4];
            i_leak_vg    = values[5];
            i_leak_in    = values[6];
            v_oh         = values[7];
            v_ol         = values[8];
            v_offset     = values[9];
            t_vth_slow   = values[10];
            t_vth_fast   = values[11];
            t_vtl_slow   = values[12];
            t_vtl_fast   = values[13];
            q_reset      = values[14];
            q_hold       = values[15];
            vtl          = values[16];
            vth          = values[17];
            vdd          = values[18];
            if (c_int <= 0.0 || a_rise <= 0.0 || a_fall <= 0.0 || vth <= vtl || vdd <= vth)
                $fatal(1, "leap_bounce_model: %0s holds an impossible value", file);
        end
    endtask

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // x is INT with the copy off: VTL plus the offset and the delivered
    // charge over C. With current in the MIM, INT = x + t_lead x', where the
    // lead R C is reduced by the integrator's slope error.
    real x;
    real slope;          // dx/dt, V/s
    real t_last;         // s
    logic rst_last;
    logic integ_last;
    logic turn_pending;
    integer watch_generation = 0;
    integer turn_generation  = 0;
    integer watch_token      = -1;
    integer turn_token       = -1;

    function automatic real now_s;
        now_s = $realtime * 1.0e-9;
    endfunction

    function automatic real t_lead;
        t_lead = r_lead * c_int - t_integrator;
    endfunction

    function automatic real int_voltage;
        int_voltage = x + t_lead() * slope;
    endfunction

    // loop delay, linear in the logarithm of the slope, held at the ends
    function automatic real loop_delay(input real slow, input real fast, input real slope_v_per_us);
        real position;
        begin
            if (slope_v_per_us <= 0.1)
                position = 0.0;
            else if (slope_v_per_us >= 1.0)
                position = 1.0;
            else
                position = $log10(slope_v_per_us / 0.1);
            loop_delay = slow + (fast - slow) * position;
        end
    endfunction

    task automatic advance;
        real now;
        begin
            now = now_s();
            x = x + slope * (now - t_last);
            if (x < 0.0)
                x = 0.0;
            if (x > vdd)
                x = vdd;
            t_last = now;
        end
    endtask

    // -------------------------------------------------------------------------
    // Ramp
    // -------------------------------------------------------------------------
    // Both copies are parked at VB outside INTEGRATE, so only the leakage into
    // VG moves the held charge. Reset pins x to the reset level.
    task automatic set_slope;
        real input_current;
        real copy_current;
        begin
            input_current = (TM === 1'b1 ? ATEST : IPD) + i_leak_in;
            if (RST === 1'b1)
                slope = 0.0;
            else if (INTEG === 1'b1) begin
                copy_current = (SW === 1'b1) ? -a_fall * input_current : a_rise * input_current;
                slope = (copy_current - i_leak_vg) / c_int;
            end else
                slope = -i_leak_vg / c_int;
            RES = int_voltage();
        end
    endtask

    // next comparator trip, unless a turn is on its way
    task automatic watch;
        real target;
        real wait_s;
        begin
            watch_generation = watch_generation + 1;
            if (INTEG === 1'b1 && RST !== 1'b1 && !turn_pending) begin
                wait_s = -1.0;
                if (SW !== 1'b1 && slope > 0.0) begin
                    target = vth + v_oh;
                    wait_s = (target - t_lead() * slope - x) / slope;
                end else if (SW === 1'b1 && slope < 0.0) begin
                    target = vtl + v_ol;
                    wait_s = (target - t_lead() * slope - x) / slope;
                end
                if (wait_s > -1.0e-3) begin
                    if (wait_s < 0.0)
                        wait_s = 0.0;
                    watch_token <= #(wait_s * 1.0e9) watch_generation;
                end
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Turns
    // -------------------------------------------------------------------------
    always @(watch_token) begin
        real delay;
        real rate;
        if (watch_token == watch_generation && !turn_pending) begin
            advance();
            rate = (slope < 0.0 ? -slope : slope) * 1.0e-6;
            if (SW === 1'b1)
                delay = loop_delay(t_vtl_slow, t_vtl_fast, rate);
            else
                delay = loop_delay(t_vth_slow, t_vth_fast, rate);
            turn_pending = 1'b1;
            turn_generation = turn_generation + 1;
            turn_token <= #(delay * 1.0e9) turn_generation;
        end
    end

    always @(turn_token) begin
        if (turn_token == turn_generation && turn_pending) begin
            advance();
            turn_pending = 1'b0;
            SW = ~SW;
            set_slope();
            watch();
        end
    end

    // -------------------------------------------------------------------------
    // Inputs and switch charges
    // -------------------------------------------------------------------------
    // The latch freezes when INTEG falls, so a turn still on its way is lost.
    task automatic update;
        begin
            advance();
            if (RST === 1'b1) begin
                x = vtl + v_offset;
                SW = 1'b0;
                turn_pending = 1'b0;
                turn_generation = turn_generation + 1;
            end else if (rst_last === 1'b1)
                x = x - q_reset / c_int;
            if (INTEG !== 1'b1 && integ_last === 1'b1) begin
                x = x - q_hold / c_int;
                turn_pending = 1'b0;
                turn_generation = turn_generation + 1;
            end
            rst_last = RST;
            integ_last = INTEG;
            set_slope();
            watch();
        end
    endtask

    initial begin
        read_parameters();
        SW = 1'b0;
        x = vtl + v_offset;
        slope = 0.0;
        t_last = now_s();
        rst_last = 1'b1;
        integ_last = 1'b0;
        turn_pending = 1'b0;
        loaded = 1'b1;
        update();
    end

    always @(IPD or ATEST or TM or RST or INTEG)
        if (loaded)
            update();

    // RES follows INT between events
    always #10 begin
        if (loaded) begin
            advance();
            RES = int_voltage();
        end
    end

endmodule
