// kloslope real-number model
`timescale 1ns / 1ps

// The clock-gate latch of the controller assigns with <= in always_latch,
// which Verilator reports as COMBDLY. The RTL stays as it is.
`ifdef VERILATOR
`verilator_config
lint_off -rule COMBDLY -file "*rtl/kloslope_ctrl.sv"
`verilog
`endif

// The package goes with the model, so that the model stays one file
/* verilator lint_off DECLFILENAME */
package kloslope_model_pkg;
/* verilator lint_on DECLFILENAME */

    // Check a decimal number such as -1.5e-3, whole token only
    function automatic bit is_number(input string text);
        int length;
        int position;
        int digits;
        int exponent_digits;

        length = text.len();
        position = 0;
        digits = 0;
        if (position < length && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < length && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < length && text[position] == ".") begin
            position++;
            while (position < length && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < length && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < length && (text[position] == "+" || text[position] == "-"))
                position++;
            exponent_digits = 0;
            while (position < length && text[position] >= "0" && text[position] <= "9") begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return position == length;
    endfunction

endpackage

module kloslope_model (
    // The macro's supply pins vddd and vss carry no term of the model
    /* verilator lint_off UNUSEDSIGNAL */
    input  real        vdda,
    input  real        vddd,
    input  real        vss,
    /* verilator lint_on UNUSEDSIGNAL */
    input  real        vin,
    input  real        vref,
    input  real        iref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    output logic [9:0] code,
    output logic       valid,
    output logic       ovr,
    output logic       ready
);

    import kloslope_model_pkg::*;

    localparam real NS_PER_SECOND = 1.0e9;
    localparam real PI     = 3.14159265358979323846;

    // Power limits below which the comparator gives no trip
    localparam real VDDA_MIN = 1.6;
    localparam real IREF_MIN = 5.0e-6;

    // Table storage, one shared array with a slice a table
    localparam int RESIDUE_MIN   = 64;
    localparam int RESIDUE_MAX   = 128;
    localparam int TABLE_MAX     = 256;
    localparam int RESIDUE_FIRST = 0;
    localparam int LEAK_FIRST    = RESIDUE_MAX;
    localparam int DELAY_FIRST   = RESIDUE_MAX + TABLE_MAX;
    localparam int TABLE_SIZE    = RESIDUE_MAX + 2 * TABLE_MAX;

    // Scalar keys of the parameter file
    localparam int KEY_VREF_BENCH    = 0;
    localparam int KEY_RAMP_RESET    = 1;
    localparam int KEY_RAMP_SLOPE    = 2;
    localparam int KEY_CS            = 3;
    localparam int KEY_CR            = 4;
    localparam int KEY_CTOTAL        = 5;
    localparam int KEY_OFFSET_X      = 6;
    localparam int KEY_LATCH_DELAY   = 7;
    localparam int KEY_NOISE_X       = 8;
    localparam int KEY_NOISE_SAMPLE  = 9;
    localparam int KEY_SETTLE_TAU    = 10;
    localparam int KEY_SETTLE_SLOPE  = 11;
    localparam int KEY_SETTLE_OFFSET = 12;
    localparam int KEY_NOISE_TAU     = 13;
    localparam int SCALARS           = 14;
    localparam int KEY_RESIDUE       = 100;
    localparam int KEY_LEAK          = 101;
    localparam int KEY_DELAY         = 102;
    localparam int KEY_UNKNOWN       = -1;

    // Controller
    // track and boost shape the sampling and the ramp reset, which the
    // model takes as ideal.
    logic trip;
    /* verilator lint_off UNUSEDSIGNAL */
    logic track;
    logic boost;
    /* verilator lint_on UNUSEDSIGNAL */
    logic sample;
    logic hold_gnd;
    logic ramp_rst;
    logic latch_clk;

    kloslope_ctrl controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .trip     (trip),
        .track    (track),
        .sample   (sample),
        .hold_gnd (hold_gnd),
        .ramp_rst (ramp_rst),
        .boost    (boost),
        .latch_clk(latch_clk),
        .code     (code),
        .valid    (valid),
        .ovr      (ovr),
        .ready    (ready)
    );

    // The analog part is event code that computes in order at each edge,
    // so it assigns with = in edge-triggered processes.
    /* verilator lint_off BLKSEQ */

    // Parameters
    real vref_bench;
    real ramp_reset;
    real ramp_slope;
    real cs;
    real cr;
    real ctotal;
    real offset_x;
    real latch_delay;
    real noise_x;
    real noise_sample;
    real settle_tau;
    real settle_slope;
    real settle_offset;
    real noise_tau;

    real table_x [TABLE_SIZE];
    real table_y [TABLE_SIZE];
    int  residue_count;
    int  leak_count;
    int  delay_count;
    bit  leak_none;

    bit          noise_on;
    logic [63:0] noise_state;
    bit          spare_ready;
    real         spare;
    bit          noise_drawn;
    real         noise_level;
    real         noise_time;

    // Analog state
    bit  ramping;
    real ramp_start;
    real ramp_base;
    real ramp_rate;
    real release_time;
    bit  floating;
    real sample_time;
    real vin_held;
    real vramp_held;
    bit  grounded;
    real ground_time;
    real leak_charge;
    real leak_time;
    real leak_current;
    bit  decision;
    logic latched;

    // Parameter file
    function automatic string key_name(input int index);
        case (index)
            KEY_VREF_BENCH:    return "vref_bench";
            KEY_RAMP_RESET:    return "ramp_reset";
            KEY_RAMP_SLOPE:    return "ramp_slope";
            KEY_CS:            return "cs";
            KEY_CR:            return "cr";
            KEY_CTOTAL:        return "ctotal";
            KEY_OFFSET_X:      return "offset_x";
            KEY_LATCH_DELAY:   return "latch_delay";
            KEY_NOISE_X:       return "noise_x";
            KEY_NOISE_SAMPLE:  return "noise_sample";
            KEY_SETTLE_TAU:    return "settle_tau";
            KEY_SETTLE_SLOPE:  return "settle_slope";
            KEY_SETTLE_OFFSET: return "settle_offset";
            KEY_NOISE_TAU:     return "noise_tau";
            default:           return "?";
        endcase
    endfunction

    function automatic int key_index(input string key);
        if (key == "residue")
            return KEY_RESIDUE;
        if (key == "leak")
            return KEY_LEAK;
        if (key == "delay")
            return KEY_DELAY;
        for (int i = 0; i < SCALARS; i++)
            if (key == key_name(i))
                return i;
        return KEY_UNKNOWN;
    endfunction

    // Space, tab, line feed or carriage return
    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    line_number;
        string line;
        string tokens [4];
        string token;
        int    count;
        int    start;
        int    index;
        int    first;
        int    entries;
        real   values [2];
        real   scalar [SCALARS];
        bit    seen [SCALARS];

        for (int i = 0; i < SCALARS; i++)
            seen[i] = 1'b0;
        residue_count = 0;
        leak_count = 0;
        delay_count = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kloslope_model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;

            // Split the line before its comment into tokens
            count = 0;
            start = -1;
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || line[i] == "#" || is_space(line[i])) begin
                    if (start >= 0) begin
                        if (count == 4)
                            $fatal(1, "%s:%0d: too many fields", path, line_number);
                        tokens[count] = line.substr(start, i - 1);
                        count++;
                        start = -1;
                    end
                    if (i < line.len() && line[i] == "#")
                        break;
                end else if (start < 0) begin
                    start = i;
                end
            end
            if (count == 0)
                continue;

            // Check the key and its values
            index = key_index(tokens[0]);
            if (index == KEY_UNKNOWN)
                $fatal(1, "%s:%0d: unknown key %s", path, line_number, tokens[0]);
            if (count != (index >= KEY_RESIDUE ? 3 : 2))
                $fatal(1, "%s:%0d: %s takes %0d value(s), found %0d", path, line_number, tokens[0],
                       index >= KEY_RESIDUE ? 2 : 1, count - 1);
            for (int i = 1; i < count; i++) begin
                token = tokens[i];
                if (!is_number(token))
                    $fatal(1, "%s:%0d: %s is not a number", path, line_number, token);
                values[i - 1] = token.atoreal();
            end

            // Store a scalar once
            if (index < KEY_RESIDUE) begin
                if (seen[index])
                    $fatal(1, "%s:%0d: %s given twice", path, line_number, tokens[0]);
                seen[index] = 1'b1;
                scalar[index] = values[0];
                continue;
            end

            // Append a table point in increasing order
            case (index)
                KEY_RESIDUE: begin
                    first = RESIDUE_FIRST;
                    entries = residue_count;
                    if (entries == RESIDUE_MAX)
                        $fatal(1, "%s:%0d: more than %0d residue points", path, line_number, RESIDUE_MAX);
                    residue_count++;
                end
                KEY_LEAK: begin
                    first = LEAK_FIRST;
                    entries = leak_count;
                    if (entries == TABLE_MAX)
                        $fatal(1, "%s:%0d: more than %0d leak points", path, line_number, TABLE_MAX);
                    leak_count++;
                end
                default: begin
                    first = DELAY_FIRST;
                    entries = delay_count;
                    if (entries == TABLE_MAX)
                        $fatal(1, "%s:%0d: more than %0d delay points", path, line_number, TABLE_MAX);
                    delay_count++;
                end
            endcase
            if (entries > 0 && !(values[0] > table_x[first + entries - 1]))
                $fatal(1, "%s:%0d: %s points must rise in their first column", path, line_number, tokens[0]);
            table_x[first + entries] = values[0];
            table_y[first + entries] = values[1];
        end
        $fclose(file);

        // Check that every key is there
        for (int i = 0; i < SCALARS; i++)
            if (!seen[i])
                $fatal(1, "%s: %s is missing", path, key_name(i));
        if (residue_count < RESIDUE_MIN)
            $fatal(1, "%s: %0d residue points, at least %0d needed", path, residue_count, RESIDUE_MIN);
        if (leak_count == 0)
            $fatal(1, "%s: leak is missing", path);
        if (delay_count == 0)
            $fatal(1, "%s: delay is missing", path);

        vref_bench    = scalar[KEY_VREF_BENCH];
        ramp_reset    = scalar[KEY_RAMP_RESET];
        ramp_slope    = scalar[KEY_RAMP_SLOPE];
        cs            = scalar[KEY_CS];
        cr            = scalar[KEY_CR];
        ctotal        = scalar[KEY_CTOTAL];
        offset_x      = scalar[KEY_OFFSET_X];
        latch_delay   = scalar[KEY_LATCH_DELAY];
        noise_x       = scalar[KEY_NOISE_X];
        noise_sample  = scalar[KEY_NOISE_SAMPLE];
        settle_tau    = scalar[KEY_SETTLE_TAU];
        settle_slope  = scalar[KEY_SETTLE_SLOPE];
        settle_offset = scalar[KEY_SETTLE_OFFSET];
        noise_tau     = scalar[KEY_NOISE_TAU];

        // Check the values that divide or scale
        if (!(vref_bench > 0.0) || !(ctotal > 0.0) || !(settle_tau > 0.0) || !(noise_tau > 0.0))
            $fatal(1, "%s: vref_bench, ctotal, settle_tau and noise_tau must be above 0", path);
        if (cs < 0.0 || cr < 0.0 || latch_delay < 0.0 || noise_x < 0.0 || noise_sample < 0.0)
            $fatal(1, "%s: cs, cr, latch_delay and the noise must not be negative", path);
        for (int i = 0; i < delay_count; i++)
            if (table_y[DELAY_FIRST + i] < 0.0)
                $fatal(1, "%s: negative delay in the delay table", path);

        // Skip the leakage integral when every current is zero
        leak_none = 1'b1;
        for (int i = 0; i < leak_count; i++)
            if (table_y[LEAK_FIRST + i] != 0.0)
                leak_none = 1'b0;
    endtask

    // Interpolate a table linearly, held at both ends
    function automatic real interpolate(input int first, input int count, input real x);
        int low;
        int high;
        int middle;

        if (count == 1 || !(x > table_x[first]))
            return table_y[first];
        high = first + count - 1;
        if (x >= table_x[high])
            return table_y[high];
        low = first;
        while (high - low > 1) begin
            middle = (low + high) >>> 1;
            if (x < table_x[middle])
                high = middle;
            else
                low = middle;
        end
        return table_y[low] + (table_y[high] - table_y[low]) * (x - table_x[low]) / (table_x[high] - table_x[low]);
    endfunction

    // Seeded Gaussian noise
    // xorshift64* with Box-Muller, so that every simulator draws the same
    // sequence for a seed.
    function automatic logic [63:0] next_random();
        logic [63:0] state;

        state = noise_state;
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        noise_state = state;
        return state * 64'h2545F4914F6CDD1D;
    endfunction

    function automatic real gaussian();
        real radius;
        real angle;

        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        // Take the radius from (0, 1] to keep the logarithm finite
        radius = $sqrt(-2.0 * $ln((real'(next_random() >> 11) + 1.0) * 2.0 ** (-53)));
        angle = 2.0 * PI * real'(next_random() >> 11) * 2.0 ** (-53);
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    function automatic logic [63:0] scramble_seed(input logic [63:0] seed);
        logic [63:0] mixed;

        mixed = seed + 64'h9E3779B97F4A7C15;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        return mixed == 64'd0 ? 64'd1 : mixed;
    endfunction

    // Configure from the plusargs
    initial begin
        string path;
        string text;
        int    seed;

        if (!$value$plusargs("kloslope_params=%s", path))
            $fatal(1, "kloslope_model: +kloslope_params=FILE is missing");
        read_parameters(path);

        seed = 1;
        if ($value$plusargs("kloslope_seed=%s", text)) begin
            if (text.len() == 0 || text.len() > 9)
                $fatal(1, "kloslope_model: +kloslope_seed=%s is not a seed of 1 to 9 digits", text);
            for (int i = 0; i < text.len(); i++)
                if (text[i] < "0" || text[i] > "9")
                    $fatal(1, "kloslope_model: +kloslope_seed=%s is not a seed of 1 to 9 digits", text);
            seed = text.atoi();
        end
        noise_on = 1'b1;
        if ($value$plusargs("kloslope_noise=%s", text)) begin
            if (text != "0" && text != "1")
                $fatal(1, "kloslope_model: +kloslope_noise=%s, want 0 or 1", text);
            noise_on = text == "1";
        end
        noise_state = scramble_seed(64'(seed));
        spare_ready = 1'b0;
        noise_drawn = 1'b0;

        $display("kloslope_model: %s, %0d residue, %0d leak and %0d delay points, seed %0d, noise %0d", path,
                 residue_count, leak_count, delay_count, seed, noise_on);
    end

    // Time in seconds
    function automatic real now();
        return $realtime / NS_PER_SECOND;
    endfunction

    // Ramp
    function automatic real reset_level();
        return ramp_reset + (vref - vref_bench);
    endfunction

    function automatic real residue(input real elapsed);
        if (elapsed < table_x[RESIDUE_FIRST])
            return 0.0;
        return interpolate(RESIDUE_FIRST, residue_count, elapsed);
    endfunction

    function automatic real ramp_voltage(input real t);
        if (!ramping)
            return reset_level();
        if (t <= ramp_start)
            return ramp_base;
        return ramp_base + ramp_rate * (t - ramp_start) + residue(t - ramp_start);
    endfunction

    // Start the ramp with the slope of the bias at that instant
    always @(negedge ramp_rst) begin
        if (ramp_rst === 1'b0) begin
            ramp_start = now();
            ramp_base = reset_level();
            ramp_rate = ramp_slope * vref / vref_bench
                        * (1.0 + settle_slope * $exp(-(ramp_start - release_time) / settle_tau));
            ramping = 1'b1;
        end
    end

    always @(posedge ramp_rst)
        ramping = 1'b0;

    // Bias settling from the last power-down release
    initial
        release_time = 0.0;

    always @(negedge pd)
        release_time = now();

    function automatic real offset_at(input real t);
        if (settle_offset == 0.0)
            return offset_x;
        return offset_x + settle_offset * $exp(-(t - release_time) / settle_tau);
    endfunction

    // X against VB, by charge on Cr, Cs and the leakage
    function automatic real x_voltage(input real t);
        real plate;

        if (!floating)
            return 0.0;
        plate = grounded && t >= ground_time ? 0.0 : vin_held;
        return (cr * (ramp_voltage(t) - vramp_held) - cs * (vin_held - plate) + leak_charge) / ctotal;
    endfunction

    // Sample at the falling edge of sample
    always @(negedge sample) begin
        if (sample === 1'b0) begin
            sample_time = now();
            vin_held = vin;
            if (noise_on)
                vin_held += noise_sample * gaussian();
            vramp_held = ramp_voltage(sample_time);
            grounded = 1'b0;
            leak_charge = 0.0;
            leak_time = sample_time;
            floating = 1'b1;
            leak_current = interpolate(LEAK_FIRST, leak_count, 0.0);
        end
    end

    always @(posedge sample) begin
        floating = 1'b0;
        grounded = 1'b0;
        leak_charge = 0.0;
    end

    // Plate A to ground
    always @(posedge hold_gnd) begin
        if (floating && hold_gnd === 1'b1 && !grounded) begin
            grounded = 1'b1;
            ground_time = now();
        end
    end

    // Integrate the leakage, forward Euler
    // The comparator calls this on its own edge as well, so the order of
    // the two processes at a shared clk edge does not matter.
    task automatic integrate_leak(input real t);
        if (!floating || leak_none || !(t > leak_time))
            return;
        leak_charge += leak_current * (t - leak_time);
        leak_time = t;
        leak_current = interpolate(LEAK_FIRST, leak_count, x_voltage(t));
    endtask

    always @(posedge clk)
        integrate_leak(now());

    // Comparator noise, filtered by the preamp's band
    // A first-order filter of time constant noise_tau keeps the rms at noise_x
    // whatever the spacing of the latch edges.
    function automatic real comparator_noise(input real t);
        real carried;

        carried = noise_drawn ? $exp(-(t - noise_time) / noise_tau) : 0.0;
        noise_level = carried * noise_level + $sqrt(1.0 - carried * carried) * noise_x * gaussian();
        noise_time = t;
        noise_drawn = 1'b1;
        return noise_level;
    endfunction

    // Comparator, decided at each latch clock edge
    // The preamp's delay depends on the overdrive, so the latch sees X as it
    // was that delay before the edge.
    task automatic compare();
        real t;
        real offset;
        real lag;
        real level;

        t = now();
        integrate_leak(t);
        offset = offset_at(t);
        lag = interpolate(DELAY_FIRST, delay_count, x_voltage(t) - offset);
        level = x_voltage(t - lag) - offset;
        if (noise_on)
            level += comparator_noise(t);
        decision = level > 0.0;
        // The delay comes from the parameter file and may be zero
        /* verilator lint_off ZERODLY */
        latched <= #(latch_delay * NS_PER_SECOND) decision;
        /* verilator lint_on ZERODLY */
    endtask

    // Skip the edges into x before reset, so that they draw no noise
    always @(posedge latch_clk)
        if (latch_clk === 1'b1)
            compare();

    initial
        latched = 1'b0;

    assign trip = latched && pd === 1'b0 && vdda >= VDDA_MIN && iref >= IREF_MIN;

    /* verilator lint_on BLKSEQ */

endmodule
