// kloslope model run harness
`timescale 1ns / 1ps

module kloslope_model_tb;

    import kloslope_model_pkg::*;

    localparam real PERIOD       = 5.0;
    localparam int  FRAME_CYCLES = 1111;
    localparam int  CODES        = 1024;
    localparam real PI           = 3.14159265358979323846;

    // A frame gives valid at the latest in cycle 1104, so two frames and the
    // wake-up wait bound the time between two strobes.
    localparam int STROBE_LIMIT = 2 * FRAME_CYCLES + 600;

    logic       clk;
    logic       rst_n;
    logic       pd = 1'b0;
    real        vdda = 1.8;
    real        vddd = 1.8;
    real        vss = 0.0;
    real        vin = 0.0;
    real        vref = 0.45;
    real        iref = 10.0e-6;
    logic [9:0] code;
    logic       valid;
    logic       ready;
    // OVR comes with CODE 1023, which is what every mode records
    /* verilator lint_off UNUSEDSIGNAL */
    logic       ovr;
    /* verilator lint_on UNUSEDSIGNAL */

    kloslope_model dut (.*);

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Stop a run whose strobes have stopped
    int since_strobe;

    /* verilator lint_off BLKSEQ */
    always @(posedge clk) begin
        if (valid === 1'b1)
            since_strobe = 0;
        else if (++since_strobe > STROBE_LIMIT)
            $fatal(1, "kloslope_model_tb: no valid strobe in %0d cycles", STROBE_LIMIT);
    end
    /* verilator lint_on BLKSEQ */

    // Plusargs
    function automatic real real_arg(input string name, input real fallback, input bit required);
        string text;

        if (!$value$plusargs({name, "=%s"}, text)) begin
            if (required)
                $fatal(1, "kloslope_model_tb: +%s= is missing", name);
            return fallback;
        end
        if (!is_number(text))
            $fatal(1, "kloslope_model_tb: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    function automatic int count_arg(input string name, input int fallback, input bit required);
        real value;

        value = real_arg(name, real'(fallback), required);
        if (value != real'(int'(value)) || value < 1.0)
            $fatal(1, "kloslope_model_tb: +%s= needs a whole number of at least 1", name);
        return int'(value);
    endfunction

    // Output file
    int    out_file;
    int    results = 0;
    string out_path;

    task automatic open_output();
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "kloslope_model_tb: +out=FILE is missing");
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "kloslope_model_tb: cannot write %s", out_path);
    endtask

    task automatic close_output();
        $fdisplay(out_file, "# done %0d", results);
        $fclose(out_file);
        $display("kloslope_model_tb: %0d results in %s", results, out_path);
    endtask

    // Convert in consecutive frames
    // vin for the next frame is set at the clk falling edge after valid, so
    // well before the next sampling instant.
    task automatic convert(input real level, output int result);
        vin = level;
        @(posedge valid);
        @(negedge clk);
        result = int'(code);
    endtask

    task automatic start_frames(input real first);
        vin = first;
        wait (ready === 1'b1);
    endtask

    // Transition levels
    int  sweep_code [];
    real sweep_level [];
    real low [CODES];
    real high [CODES];
    int  bracket [CODES];

    task automatic run_transitions();
        real vlo;
        real vhi;
        real resolution;
        int  points;
        int  result;
        int  upper;
        int  highest;
        int  missing;
        real level;
        real middle;

        vlo = real_arg("vlo", 0.0, 1'b1);
        vhi = real_arg("vhi", 0.0, 1'b1);
        resolution = real_arg("resolution", 2.0e-6, 1'b0);
        points = count_arg("sweep", 2048, 1'b0);
        if (!(vhi > vlo) || !(resolution > 0.0) || points < 2)
            $fatal(1, "kloslope_model_tb: transitions need vlo < vhi, resolution > 0 and 2 sweep points or more");
        dut.noise_on = 1'b0;
        $display("kloslope_model_tb: transitions from %g V to %g V, %0d sweep points, resolution %g V, noise off",
                 vlo, vhi, points, resolution);

        // Sweep to bracket every transition
        sweep_code = new[points];
        sweep_level = new[points];
        start_frames(vlo);
        for (int i = 0; i < points; i++) begin
            level = vlo + (vhi - vlo) * i / (points - 1);
            convert(level, result);
            sweep_level[i] = level;
            sweep_code[i] = result;
        end
        $display("kloslope_model_tb: sweep done, codes %0d to %0d", sweep_code[0], sweep_code[points - 1]);

        // Bracket k between the first point at or above code k and the point before it
        for (int k = 1; k < CODES; k++)
            bracket[k] = -1;
        highest = sweep_code[0];
        for (int i = 1; i < points; i++) begin
            for (int k = highest + 1; k <= sweep_code[i] && k < CODES; k++) begin
                bracket[k] = i;
                low[k] = sweep_level[i - 1];
                high[k] = sweep_level[i];
            end
            if (sweep_code[i] > highest)
                highest = sweep_code[i];
        end

        // Bisect each transition
        // A conversion inside a later bracket of the same sweep interval
        // narrows that bracket too, since its code says on which side it lies.
        missing = 0;
        for (int k = 1; k < CODES; k++) begin
            if (bracket[k] < 0) begin
                missing++;
            end else begin
                while (high[k] - low[k] > resolution) begin
                    middle = 0.5 * (low[k] + high[k]);
                    convert(middle, result);
                    if (result >= k)
                        high[k] = middle;
                    else
                        low[k] = middle;
                    upper = k + 1;
                    while (upper < CODES && bracket[upper] == bracket[k]) begin
                        if (middle > low[upper] && middle < high[upper]) begin
                            if (result >= upper)
                                high[upper] = middle;
                            else
                                low[upper] = middle;
                        end
                        upper++;
                    end
                end
            end
            if (k % 100 == 0)
                $display("kloslope_model_tb: %0d transitions, %0d not bracketed", k, missing);
        end

        // Write the levels
        for (int k = 1; k < CODES; k++) begin
            if (bracket[k] < 0)
                $fdisplay(out_file, "%0d nan", k);
            else
                $fdisplay(out_file, "%0d %.9e", k, 0.5 * (low[k] + high[k]));
            results++;
        end
        if (missing > 0)
            $display("kloslope_model_tb: %0d transitions not bracketed in %g V to %g V", missing, vlo, vhi);
    endtask

    // Codes of the inputs in levels, one a frame
    real levels [];

    task automatic run_levels();
        int result;

        start_frames(levels[0]);
        for (int n = 0; n < levels.size(); n++) begin
            convert(levels[n], result);
            $fdisplay(out_file, "%0d", result);
            results++;
            if ((n + 1) % 1000 == 0)
                $display("kloslope_model_tb: %0d of %0d conversions", n + 1, levels.size());
        end
    endtask

    // Codes of the inputs in levels, with vin changed in the frame before
    // The next input is applied half a clock after each sampling edge, so it
    // follows the controller's frame wherever that puts SAMPLE.
    task automatic run_frames();
        start_frames(levels[0]);
        fork
            for (int n = 1; n < levels.size(); n++) begin
                @(negedge dut.sample);
                @(negedge clk);
                vin = levels[n];
            end
            for (int n = 0; n < levels.size(); n++) begin
                @(posedge valid);
                @(negedge clk);
                $fdisplay(out_file, "%0d", code);
                results++;
            end
        join
    endtask

    // Histogram, with vin rising linearly over the conversions
    task automatic run_histogram();
        real vlo;
        real vhi;
        int  conversions;

        vlo = real_arg("vlo", 0.0, 1'b1);
        vhi = real_arg("vhi", 0.0, 1'b1);
        conversions = count_arg("conversions", 1, 1'b1);
        dut.noise_on = 1'b1;
        $display("kloslope_model_tb: histogram from %g V to %g V in %0d conversions, noise on", vlo, vhi,
                 conversions);
        levels = new[conversions];
        for (int n = 0; n < conversions; n++)
            levels[n] = conversions == 1 ? vlo : vlo + (vhi - vlo) * n / (conversions - 1);
        run_levels();
    endtask

    // Sine, one point a frame
    task automatic run_sine();
        real center;
        real amplitude;
        real cycles;
        int  conversions;

        center = real_arg("center", 0.0, 1'b1);
        amplitude = real_arg("amplitude", 0.0, 1'b1);
        cycles = real_arg("cycles", 0.0, 1'b1);
        conversions = count_arg("conversions", 1, 1'b1);
        dut.noise_on = 1'b1;
        $display("kloslope_model_tb: sine of %g V about %g V, %g cycles in %0d conversions, noise on", amplitude,
                 center, cycles, conversions);
        levels = new[conversions];
        for (int n = 0; n < conversions; n++)
            levels[n] = center + amplitude * $sin(2.0 * PI * cycles * n / conversions);
        run_levels();
    endtask

    // Frames from a list of inputs
    task automatic run_list();
        string text;
        string item;
        int    start;

        if (!$value$plusargs("vins=%s", text))
            $fatal(1, "kloslope_model_tb: +vins= is missing");
        levels = new[0];
        start = 0;
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || text[i] == ",") begin
                item = text.substr(start, i - 1);
                if (i == start || !is_number(item))
                    $fatal(1, "kloslope_model_tb: +vins=%s is not a list of numbers", text);
                levels = new[levels.size() + 1](levels);
                levels[levels.size() - 1] = item.atoreal();
                start = i + 1;
            end
        end
        if (dut.noise_on)
            $display("kloslope_model_tb: %0d frames, noise on", levels.size());
        else
            $display("kloslope_model_tb: %0d frames, noise off", levels.size());
        run_frames();
    endtask

    initial begin
        string mode;

        rst_n = 1'b0;
        vref = real_arg("vref", 0.45, 1'b0);
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "kloslope_model_tb: +mode= is missing");
        if (mode != "transitions" && mode != "histogram" && mode != "sine" && mode != "frames")
            $fatal(1, "kloslope_model_tb: unknown mode %s", mode);

        // Set up after the model has read its plusargs at time 0
        #1;
        open_output();
        #19;
        rst_n = 1'b1;

        if (mode == "transitions")
            run_transitions();
        else if (mode == "histogram")
            run_histogram();
        else if (mode == "sine")
            run_sine();
        else
            run_list();

        close_output();
        $finish;
    end

endmodule
