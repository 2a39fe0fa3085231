`timescale 1ns/1ps

module wavdrop_model (
    input  real        vin,
    input  real        iload,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       freeze,
    input  logic       force_in,
    input  logic       test_mode,
    input  logic [8:0] force_code,
    output real        vout,
    output logic [8:0] code
);

    // The model integrates its state equations by forward Euler at a fixed
    // step of 0.1 ns, a tenth of the fastest time constant it holds (the FVF's
    // second pole near 100 MHz).
    localparam real STEP_NS = 0.1;
    localparam real STEP = STEP_NS * 1e-9;
    localparam real TWO_PI = 6.283185307179586;

    // output capacitor and ESR, outside the macro
    localparam real C_OUT = 1e-9;
    localparam real R_ESR = 0.1;

    // window comparator levels set by the divider taps
    localparam real VOUT_HIGH = 0.85;
    localparam real VOUT_LOW = 0.75;
    localparam real VOUT_NOMINAL = 0.80;

    // light load of the block runs
    localparam real LOAD_LIGHT = 0.5e-3;


    // The EA hold ends about 1 us after the release asserts (rel through 1 Mohm
    // and 1.5 pF), however long the release lasts.
    localparam real HOLD_LIMIT = 1e-6;

    // parameters from the block runs
    real fvf_crossover_light, fvf_margin_light, fvf_crossover_heavy, fvf_margin_heavy, fvf_heavy_load;
    real ea_crossover, ea_gain_db;
    real fine_unit_high, fine_unit_low, coarse_unit_high, coarse_unit_low, array_time;
    real cmp_hi_offset, cmp_lo_offset, cmp_i_offset, cmp_delay;
    real sense_ratio, threshold_high, threshold_low, sense_crossover;
    real release_current, release_delay, vout_light, pass_light, vg1_light;
    real droop_trip, droop_hysteresis, droop_delay, droop_interval, droop_letgo;

    // FVF load line, MPA's current against VOUT's droop below its light-load level with VG1 held
    localparam int LINE_POINTS = 9;
    int line_loads[1:LINE_POINTS-1];
    real line_droop[0:LINE_POINTS-1];
    real line_pass[0:LINE_POINTS-1];

    // derived
    real fvf_pole_light, fvf_pole_heavy;
    real ea_gain, ea_pole, pass_bias, pass_heavy;
    real fine_linear, fine_square, coarse_linear, coarse_square;

    // state
    real v_cap;
    real i_pass;
    real i_array;
    real v_ea;
    real i_sensed;
    real fine_drive;
    real coarse_drive;
    real time_now;
    real release_start;
    logic started = 1'b0;

    // comparators and release
    logic cmp_hi = 1'b0;
    logic cmp_lo = 1'b0;
    logic cmp_i = 1'b0;
    logic pass_cut = 1'b0;
    logic pass_cut_late = 1'b0;
    logic release_flag;
    logic ea_hold;

    // droop path
    logic droop_low = 1'b0;
    logic droop_low_late = 1'b0;
    logic droop_armed = 1'b0;
    logic droop_clear;
    logic droop_mode;
    logic droop_blocked = 1'b0;
    real droop_change = 0.0;
    logic [7:0] droop_on = '0;
    logic [7:0] drive_on;
    real drive_since[0:7];

    // controller
    logic [15:0] fine_on;
    logic [7:0] coarse_on;
    logic thr_hi_sel;

    wavdrop_ctrl controller (
        .clk(clk),
        .rst_n(rst_n),
        .release_in(release_flag),
        .freeze(freeze),
        .force_in(force_in),
        .test_mode(test_mode),
        .cmp_hi(cmp_hi),
        .cmp_lo(cmp_lo),
        .cmp_i(cmp_i),
        .force_code(force_code),
        .droop_on(droop_on),
        .fine_on(fine_on),
        .coarse_on(coarse_on),
        .thr_hi_sel(thr_hi_sel),
        .code(code)
    );

    // parameter file
    string parameter_names[0:63];
    real parameter_values[0:63];
    int parameter_count = 0;

    task automatic read_parameters();
        string path, name, line;
        real value;
        int file;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "wavdrop_model: no +parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wavdrop_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2 || parameter_count == 64)
                $fatal(1, "wavdrop_model: %s: cannot read the line %s", path, line);
            parameter_names[parameter_count] = name;
            parameter_values[parameter_count] = value;
            parameter_count++;
        end
        $fclose(file);
    endtask

    function automatic real lookup(input string name);
        for (int k = 0; k < parameter_count; k++)
            if (parameter_names[k] == name)
                return parameter_values[k];
        $fatal(1, "wavdrop_model: the parameter file has no %s", name);
        return 0.0;
    endfunction

    // unit current against VIN - VOUT
    // A switched unit is a PMOS in triode, i = a v - b v^2, fitted through its
    // currents into 0.80 V and 0.60 V at the corner's VIN.
    task automatic fit_unit(input real high, input real low, output real linear, output real square);
        real v_high, v_low;
        v_high = vin - VOUT_NOMINAL;
        v_low = vin - 0.60;
        square = (high * v_low - low * v_high) / (v_high * v_low * (v_low - v_high));
        linear = (high + square * v_high * v_high) / v_high;
    endtask

    function automatic real unit_current(input real linear, input real square, input real drop);
        real v;
        v = drop < 0.0 ? 0.0 : drop;
        if (v > linear / (2.0 * square))
            v = linear / (2.0 * square);
        return linear * v - square * v * v;
    endfunction

    // FVF: MPA's current for a droop, along the load line
    // Beyond its ends the line goes on with its end segments' slopes, and MPA cannot carry less than nothing.
    function automatic real fvf_line(input real droop);
        int k;
        real current;
        k = 0;
        while (k < LINE_POINTS - 2 && droop > line_droop[k + 1])
            k++;
        current = line_pass[k] + (line_pass[k + 1] - line_pass[k]) * (droop - line_droop[k])
                  / (line_droop[k + 1] - line_droop[k]);
        return current < 0.0 ? 0.0 : current;
    endfunction

    // the droop that carries a current, for the settled start
    function automatic real fvf_droop(input real current);
        int k;
        k = 0;
        while (k < LINE_POINTS - 2 && current > line_pass[k + 1])
            k++;
        return line_droop[k] + (line_droop[k + 1] - line_droop[k]) * (current - line_pass[k])
               / (line_pass[k + 1] - line_pass[k]);
    endfunction

    // second pole of the FVF loop, between the light and heavy block runs
    function automatic real fvf_pole(input real current);
        real weight;
        weight = $ln((current < pass_light ? pass_light : current) / pass_light) / $ln(pass_heavy / pass_light);
        if (weight > 1.0)
            weight = 1.0;
        return fvf_pole_light + weight * (fvf_pole_heavy - fvf_pole_light);
    endfunction

    initial begin
        read_parameters();
        fvf_crossover_light = lookup("fvf_crossover_light");
        fvf_margin_light = lookup("fvf_margin_light");
        fvf_crossover_heavy = lookup("fvf_crossover_heavy");
        fvf_margin_heavy = lookup("fvf_margin_heavy");
        fvf_heavy_load = lookup("fvf_heavy_load");
        ea_crossover = lookup("ea_crossover");
        ea_gain_db = lookup("ea_gain_db");
        fine_unit_high = lookup("fine_unit_high");
        fine_unit_low = lookup("fine_unit_low");
        coarse_unit_high = lookup("coarse_unit_high");
        coarse_unit_low = lookup("coarse_unit_low");
        array_time = lookup("array_time");
        cmp_hi_offset = lookup("cmp_hi_offset");
        cmp_lo_offset = lookup("cmp_lo_offset");
        cmp_i_offset = lookup("cmp_i_offset");
        cmp_delay = lookup("cmp_delay");
        sense_ratio = lookup("sense_ratio");
        threshold_high = lookup("threshold_high");
        threshold_low = lookup("threshold_low");
        sense_crossover = lookup("sense_crossover");
        release_current = lookup("release_current");
        release_delay = lookup("release_delay");
        vout_light = lookup("vout_light");
        pass_light = lookup("pass_light");
        vg1_light = lookup("vg1_light");
        droop_trip = lookup("droop_trip");
        droop_hysteresis = lookup("droop_hysteresis");
        droop_delay = lookup("droop_delay");
        droop_interval = lookup("droop_interval");
        droop_letgo = lookup("droop_letgo");
        pass_bias = pass_light - LOAD_LIGHT;
        pass_heavy = fvf_heavy_load + pass_bias;
        line_loads = '{1, 2, 4, 7, 10, 14, 17, 20};
        line_droop[0] = 0.0;
        line_pass[0] = pass_light;
        for (int k = 1; k < LINE_POINTS; k++) begin
            line_droop[k] = lookup($sformatf("fvf_line_droop_%0d", line_loads[k]));
            line_pass[k] = lookup($sformatf("fvf_line_pass_%0d", line_loads[k]));
        end

        fvf_pole_light = fvf_crossover_light / $tan((90.0 - fvf_margin_light) * TWO_PI / 360.0);
        fvf_pole_heavy = fvf_crossover_heavy / $tan((90.0 - fvf_margin_heavy) * TWO_PI / 360.0);
        ea_gain = $pow(10.0, ea_gain_db / 20.0);
        ea_pole = ea_crossover / ea_gain;
    end

    // release detector
    // X leaves its window when MPA is cut off, and X takes release_delay to
    // reach the trip. Test mode masks the detector.
    always @(pass_cut)
        pass_cut_late <= #(release_delay * 1e9) pass_cut;

    assign release_flag = pass_cut_late && !test_mode;

    always @(posedge release_flag)
        release_start = time_now;

    assign ea_hold = release_flag && (time_now - release_start < HOLD_LIMIT);

    // droop comparator and its arming
    // The comparator's delay stands for the whole path to the first unit's
    // drive. The path is armed at a falling edge while VOUT is above the trip,
    // and FREEZE, FORCE or TEST_MODE disarm it. A release clears its units and
    // blocks new ones until the first falling edge after the release ends.

    assign droop_mode = freeze || force_in || test_mode;
    assign droop_clear = droop_mode || release_flag || droop_blocked;

    always @(negedge clk or posedge droop_mode) begin
        if (droop_mode)
            droop_armed <= 1'b0;
        else if (!droop_low_late)
            droop_armed <= 1'b1;
    end

    always @(negedge clk or posedge release_flag) begin
        if (release_flag)
            droop_blocked <= 1'b1;
        else
            droop_blocked <= 1'b0;
    end

    assign drive_on = coarse_on | droop_on;

    // clocked comparators
    // Each evaluates on the rising edge and its latch holds the result from
    // cmp_delay later until the next evaluation.
    always @(posedge clk) begin
        logic high, low, above;
        real threshold;
        threshold = (thr_hi_sel ? threshold_high : threshold_low) * vout / VOUT_NOMINAL;
        high = vout > VOUT_HIGH + cmp_hi_offset;
        low = vout < VOUT_LOW + cmp_lo_offset;
        above = sense_ratio * i_sensed > threshold + cmp_i_offset;
        cmp_hi <= #(cmp_delay * 1e9) high;
        cmp_lo <= #(cmp_delay * 1e9) low;
        cmp_i <= #(cmp_delay * 1e9) above;
    end

    // state equations
    always #(STEP_NS) begin
        real i_out, i_demand, fine_count, coarse_count, drop;
        logic [7:0] coarse_driven;

        // start settled at the first load
        if (!started) begin
            started = 1'b1;
            fit_unit(fine_unit_high, fine_unit_low, fine_linear, fine_square);
            fit_unit(coarse_unit_high, coarse_unit_low, coarse_linear, coarse_square);
            i_pass = iload + pass_bias;
            i_sensed = i_pass;
            v_ea = fvf_droop(i_pass);
            v_cap = vout_light - v_ea / ea_gain;
            vout = v_cap;
            i_array = 0.0;
            fine_drive = 0.0;
            coarse_drive = 0.0;
            time_now = 0.0;
            for (int k = 0; k < 8; k++)
                drive_since[k] = 0.0;
        end
        time_now = time_now + STEP;

        // droop units
        // Each unit waits droop_interval after the unit below it is driven,
        // and the unit's own code bit takes it over and clears its latch.
        // The comparator lets go faster than it trips, since its tail is boosted while tripped.
        if (vout < droop_trip && !droop_low) begin
            droop_low = 1'b1;
            droop_change = time_now;
        end else if (vout > droop_trip + droop_hysteresis && droop_low) begin
            droop_low = 1'b0;
            droop_change = time_now;
        end
        if (droop_low)
            droop_low_late = droop_low_late || time_now - droop_change >= droop_delay;
        else
            droop_low_late = droop_low_late && time_now - droop_change < droop_letgo;
        for (int k = 0; k < 8; k++) begin
            if (droop_clear || coarse_on[k])
                droop_on[k] = 1'b0;
            else if (droop_armed && droop_low_late
                     && (k == 0 || ((coarse_on[k - 1] || droop_on[k - 1])
                                    && time_now - drive_since[k - 1] >= droop_interval)))
                droop_on[k] = 1'b1;
        end
        for (int k = 0; k < 8; k++)
            if (!coarse_on[k] && !droop_on[k])
                drive_since[k] = time_now;

        // array drivers, gated by the release
        // Icarus miscounts $countones of an expression, so the driven units go through a variable.
        coarse_driven = coarse_on | droop_on;
        fine_count = $countones(fine_on);
        coarse_count = $countones(coarse_driven);
        if (release_flag) begin
            fine_count = 0.0;
            coarse_count = 0.0;
        end
        fine_drive = fine_drive + STEP / array_time * (fine_count - fine_drive);
        coarse_drive = coarse_drive + STEP / array_time * (coarse_count - coarse_drive);
        drop = vin - vout;
        i_array = fine_drive * unit_current(fine_linear, fine_square, drop)
                + coarse_drive * unit_current(coarse_linear, coarse_square, drop);

        // EA loop, A / (1 + s / wp), held during a release
        // VG1 stops at the amplifier's rails, VSS and VIN.
        if (!ea_hold)
            v_ea = v_ea + STEP * TWO_PI * ea_pole * (ea_gain * (vout_light - vout) - v_ea);
        if (v_ea < -vg1_light)
            v_ea = -vg1_light;
        if (v_ea > vin - vg1_light)
            v_ea = vin - vg1_light;

        // FVF: MPA's current follows the load line through the second pole
        // v_ea is the EA's lift of the FVF's level, in volts at VOUT.
        i_demand = fvf_line(vout_light + v_ea - vout);
        i_pass = i_pass + STEP * TWO_PI * fvf_pole(i_pass) * (i_demand - i_pass);
        pass_cut = i_pass < release_current;

        // sensor
        i_sensed = i_sensed + STEP * TWO_PI * sense_crossover * (i_pass - i_sensed);

        // output node: 1 nF with its ESR; M1's bias leaves VOUT through the FVF
        i_out = i_pass + i_array - iload - pass_bias;
        v_cap = v_cap + STEP * i_out / C_OUT;
        vout = v_cap + R_ESR * i_out;
    end

endmodule
