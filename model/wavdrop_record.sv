`timescale 1ns/1ps

module wavdrop_record;

    localparam real RESET_END_NS = 100.0;

    real vin;
    real iload;
    real vout;
    real stop;
    real every;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [8:0] code;

    real load_times[0:255];
    real load_values[0:255];
    int load_count = 0;

    wavdrop_model model (
        .vin(vin),
        .iload(iload),
        .clk(clk),
        .rst_n(rst_n),
        .freeze(1'b0),
        .force_in(1'b0),
        .test_mode(1'b0),
        .force_code(9'd0),
        .vout(vout),
        .code(code)
    );

    // 20 MHz clock, first rising edge at 25 ns as in the benches
    initial begin
        #25;
        forever begin
            clk = 1'b1;
            #25;
            clk = 1'b0;
            #25;
        end
    end

    // The reset is given a falling edge, because a level held from time zero
    // gives the asynchronous clear no event, and the code would start unknown.
    initial begin
        #0.001 rst_n = 1'b0;
        #(RESET_END_NS) rst_n = 1'b1;
    end

    // load as a piecewise-linear list of time and current
    task automatic read_load(input string path);
        int file;
        real time_point, current;
        string line;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wavdrop_record: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%f %f", time_point, current) != 2 || load_count == 256)
                $fatal(1, "wavdrop_record: %s: cannot read the line %s", path, line);
            if (load_count > 0 && time_point <= load_times[load_count - 1])
                $fatal(1, "wavdrop_record: %s: time does not increase at %g", path, time_point);
            load_times[load_count] = time_point;
            load_values[load_count] = current;
            load_count++;
        end
        $fclose(file);
        if (load_count == 0)
            $fatal(1, "wavdrop_record: %s holds no load", path);
    endtask

    function automatic real load_at(input real now);
        int k;
        if (now <= load_times[0])
            return load_values[0];
        for (k = 1; k < load_count; k++)
            if (now < load_times[k])
                return load_values[k - 1] + (load_values[k] - load_values[k - 1])
                       * (now - load_times[k - 1]) / (load_times[k] - load_times[k - 1]);
        return load_values[load_count - 1];
    endfunction

    // load follows the list at the model's time step
    initial begin
        string path;
        if (!$value$plusargs("load=%s", path))
            $fatal(1, "wavdrop_record: no +load=FILE");
        read_load(path);
        iload = load_values[0];
        forever begin
            #0.1;
            iload = load_at($realtime * 1e-9);
        end
    end

    // record in the form of ngspice's wrdata, code in fine units
    initial begin
        string path;
        int file;
        if (!$value$plusargs("vin=%f", vin))
            $fatal(1, "wavdrop_record: no +vin=VOLTS");
        if (!$value$plusargs("stop=%f", stop))
            $fatal(1, "wavdrop_record: no +stop=SECONDS");
        if (!$value$plusargs("every=%f", every))
            $fatal(1, "wavdrop_record: no +every=SECONDS");
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "wavdrop_record: no +record=FILE");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "wavdrop_record: cannot write %s", path);
        $fdisplay(file, "time vout impa code");
        #0.15;
        while ($realtime * 1e-9 < stop) begin
            $fdisplay(file, "%.12e %.12e %.12e %0d", $realtime * 1e-9, vout, model.i_pass,
                      10 * code[8:5] + code[4:0]);
            #(every * 1e9);
        end
        $fclose(file);
        $finish;
    end

endmodule
