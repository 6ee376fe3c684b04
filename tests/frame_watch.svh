// Frame watcher of the controller testbenches
// The testbench that includes this declares track, sample, hold_gnd,
// ramp_rst, boost, latch_clk, valid, ovr and code first.

    // Observed edges of the current frame
    logic [4:0] lines;
    logic [4:0] lines_before;
    int         rise_at [5];
    int         fall_at [5];
    int         changes [5];
    int         latch_first;
    int         latch_last;
    int         latch_pulses;
    int         latch_late;
    int         valid_at;
    int         valid_count;
    int         code_seen;
    bit         ovr_seen;

    assign lines = {boost, ramp_rst, hold_gnd, sample, track};

    string line_name [5] = '{"track", "sample", "hold_gnd", "ramp_rst", "boost"};

    task automatic clear_edges();
        for (int i = 0; i < 5; i++) begin
            rise_at[i] = -1;
            fall_at[i] = -1;
            changes[i] = 0;
        end
        latch_first = -1;
        latch_last = -1;
        latch_pulses = 0;
        latch_late = 0;
        valid_at = -1;
        valid_count = 0;
        code_seen = -1;
        ovr_seen = 1'b0;
    endtask

    // Record the edges of one cycle, counted only while frames run
    task automatic record_edges(input bit running, input int cycle);
        if (running) begin
            for (int i = 0; i < 5; i++) begin
                if (lines[i] != lines_before[i]) begin
                    changes[i]++;
                    if (lines[i])
                        rise_at[i] = cycle;
                    else
                        fall_at[i] = cycle;
                end
            end
            if (valid === 1'b1) begin
                valid_at = cycle;
                valid_count++;
                code_seen = code;
                ovr_seen = ovr;
            end
            if (latch_clk === 1'b1) begin
                if (latch_first < 0)
                    latch_first = cycle;
                latch_last = cycle;
                latch_pulses++;
                if (valid_at >= 0 && cycle > valid_at)
                    latch_late++;
            end
        end
        lines_before = lines;
    endtask
