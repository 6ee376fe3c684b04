// kloslope conversion controller

module kloslope_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       trip,
    output logic       track,
    output logic       sample,
    output logic       hold_gnd,
    output logic       ramp_rst,
    output logic       boost,
    output logic       latch_clk,
    output logic [9:0] code,
    output logic       valid,
    output logic       ovr,
    output logic       ready
);

    typedef logic [10:0] cycle_t;

    // Frame events, in clk cycles from frame start
    localparam cycle_t FRAME_CYCLES      = 1111;
    localparam cycle_t CYCLE_TRACK_ON    = 1105;
    localparam cycle_t CYCLE_SAMPLE_ON   = 1104;
    localparam cycle_t CYCLE_SAMPLE_OFF  = 30;
    localparam cycle_t CYCLE_TRACK_OFF   = 31;
    localparam cycle_t CYCLE_HOLD_ON     = 32;
    localparam cycle_t CYCLE_BOOST_OFF   = 48;
    localparam cycle_t CYCLE_RAMP_START  = 56;
    localparam cycle_t CYCLE_LATCH_ON    = 76;
    localparam cycle_t CYCLE_COUNT_START = 80;
    localparam cycle_t CYCLE_RAMP_END    = 1104;
    localparam cycle_t CYCLE_HOLD_OFF    = 1104;

    localparam int WAKE_CYCLES = 400;

    typedef logic [$clog2(WAKE_CYCLES) - 1:0] wake_t;

    localparam wake_t  WAKE_LAST  = wake_t'(WAKE_CYCLES - 1);
    localparam cycle_t LAST_COUNT = CYCLE_COUNT_START + 1023;

    // Held state of track, sample, hold_gnd, ramp_rst, boost and latch_en
    localparam logic [5:0] HELD_LINES = 6'b110110;

    // High from cycle first up to, not including, cycle stop; wraps at the frame end
    function automatic logic in_window(input cycle_t cycle, input cycle_t first, input cycle_t stop);
        if (first <= stop)
            return cycle >= first && cycle < stop;
        else
            return cycle >= first || cycle < stop;
    endfunction

    logic [1:0]  reset_pipe;
    logic        reset_sync_n;
    logic [1:0]  pd_pipe;
    logic        pd_sync;
    logic        held;
    wake_t       wake;
    cycle_t      frame;
    cycle_t      frame_next;
    logic        counting;
    logic        found;
    logic        decide;
    logic        latch_en;
    logic        gate_open;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_sync_n = reset_pipe[1];

    // Synchronise power-down
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            pd_pipe <= 2'b11;
        else
            pd_pipe <= {pd_pipe[0], pd};
    end

    assign pd_sync = pd_pipe[1];

    // Count the wake-up wait
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            wake  <= '0;
            ready <= 1'b0;
        end else if (pd_sync) begin
            wake  <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            if (wake == WAKE_LAST)
                ready <= 1'b1;
            else
                wake <= wake + 1'b1;
        end
    end

    // Hold the frame at cycle 0 until the wait has passed
    assign held = pd_sync || !ready;

    // Step the frame counter
    assign frame_next = (frame == FRAME_CYCLES - 1) ? '0 : frame + 1'b1;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            frame <= '0;
        else if (held)
            frame <= '0;
        else
            frame <= frame_next;
    end

    // Decode the analog control lines
    // Every line is decoded from the cycle that starts at this edge, so it
    // changes on the clk edge that opens its event cycle. The held state is
    // the same as cycle 0.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            {track, sample, hold_gnd, ramp_rst, boost, latch_en} <= HELD_LINES;
        else if (held)
            {track, sample, hold_gnd, ramp_rst, boost, latch_en} <= HELD_LINES;
        else begin
            track    <= in_window(frame_next, CYCLE_TRACK_ON, CYCLE_TRACK_OFF);
            // Pull X back to VB one cycle after the decision, while plate A is
            // still grounded. X then starts the reset at VB whatever the code,
            // so it no longer kicks plate A through Cs when plate A is released.
            sample   <= in_window(frame_next, CYCLE_SAMPLE_ON, CYCLE_SAMPLE_OFF) || found;
            hold_gnd <= in_window(frame_next, CYCLE_HOLD_ON, CYCLE_HOLD_OFF);
            ramp_rst <= in_window(frame_next, CYCLE_RAMP_END, CYCLE_RAMP_START);
            boost    <= in_window(frame_next, CYCLE_RAMP_END, CYCLE_BOOST_OFF);
            // Open the gate one cycle ahead, because the gate latch passes
            // the enable in the low half of the cycle before the pulse.
            // Close it on the decision edge, so the latch and its clock
            // buffer draw no power for the rest of the ramp and kickback no
            // longer disturbs X. The last pulse is the one that rises on that
            // edge together with valid, and never later than cycle
            // CYCLE_RAMP_END - 1.
            latch_en <= in_window(frame_next, CYCLE_LATCH_ON - 1, CYCLE_RAMP_END - 1) && !found && !decide;
        end
    end

    // Gate the latch clock
    // The enable only passes while clk is low, so latch_clk gives whole clk
    // pulses. The reset term keeps latch_clk low after power-up, before the
    // latch has been open once.
    always_latch begin
        if (!clk)
            gate_open <= latch_en;
    end

    assign latch_clk = clk & gate_open & reset_sync_n;

    // Latch the code
    // Count k is frame cycle CYCLE_COUNT_START + k. The comparator latch
    // decides on the latch_clk rising edge that opens that cycle, and trip
    // is sampled on the clk rising edge that closes it, so a trip sampled
    // with frame = CYCLE_COUNT_START + k loads code k. valid is high in the
    // cycle after count k. The sample taken at the last count also closes
    // the frame, with ovr set if trip is still low.
    // trip needs no synchroniser, because the latch settles it about 1.5 ns
    // after latch_clk rises, which leaves 3.5 ns to the sampling edge.
    assign counting = frame >= CYCLE_COUNT_START && frame <= LAST_COUNT;
    assign decide   = counting && !found && (trip || frame == LAST_COUNT);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            code  <= '0;
            valid <= 1'b0;
            ovr   <= 1'b0;
            found <= 1'b0;
        end else if (held) begin
            code  <= '0;
            valid <= 1'b0;
            ovr   <= 1'b0;
            found <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (decide) begin
                code  <= 10'(frame - CYCLE_COUNT_START);
                valid <= 1'b1;
                ovr   <= !trip;
                found <= 1'b1;
            end else if (frame_next == '0) begin
                found <= 1'b0;
            end
        end
    end

endmodule
