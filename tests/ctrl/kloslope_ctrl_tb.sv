// kloslope controller testbench
`timescale 1ns / 1ps

module kloslope_ctrl_tb;

    `include "frame_table.svh"

    localparam real PERIOD      = 5.0;
    localparam real TRIP_DELAY  = 1.5;
    localparam int  NEVER       = 32'h7fffffff;
    localparam int  MAX_FRAMES  = 16;
    localparam int  MAX_REPORTS = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       trip = 1'b0;
    logic       track, sample, hold_gnd, ramp_rst, boost, latch_clk;
    logic [9:0] code;
    logic       valid, ovr, ready;

    kloslope_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Results
    int passed = 0;
    int failed = 0;
    int reports = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Comparator seen by the latch, per frame
    // trip is high from count rise_from[f] on and at count pulse_at[f]
    // alone. A negative count holds trip high from the latch clock start.
    int rise_from [MAX_FRAMES];
    int pulse_at  [MAX_FRAMES];

    function automatic bit decision(input int f, input int count);
        if (f < 0 || f >= MAX_FRAMES)
            return 1'b0;
        return count >= rise_from[f] || count == pulse_at[f];
    endfunction

    // Reference timing, in clk edges counted from time 0
    int edges = 0;
    int run_start = NEVER;
    int run_stop = NEVER;
    int frame_base = 0;

    // Reference state of the cycle after the latest edge
    bit       running = 1'b0;
    int       frame = -1;
    int       cycle = 0;
    bit       found = 1'b0;
    bit       ref_valid = 1'b0;
    bit       ref_ovr = 1'b0;
    int       ref_code = 0;
    int       mismatches [MAX_FRAMES + 1];

    `include "frame_watch.svh"

    // Check one whole frame against the table
    task automatic check_frame(input int f);
        int rise_exp [5];
        int fall_exp [5];
        int changes_exp;
        int expect_code;
        bit expect_ovr;
        int latch_stop;

        rise_exp = '{TRACK_ON, SAMPLE_ON, HOLD_ON, RAMP_END, RAMP_END};
        fall_exp = '{TRACK_OFF, SAMPLE_OFF, HOLD_OFF, RAMP_START, BOOST_OFF};
        for (int i = 0; i < 5; i++) begin
            changes_exp = (rise_exp[i] >= 0) + (fall_exp[i] >= 0);
            check((rise_at[i] == rise_exp[i] || (i == 1 && rise_at[i] < rise_exp[i])) && fall_at[i] == fall_exp[i]
                  && changes[i] == changes_exp,
                  $sformatf("frame %0d: %s rises at %0d, falls at %0d, %0d changes (want %0d, %0d, %0d)",
                            f, line_name[i], rise_at[i], fall_at[i], changes[i],
                            rise_exp[i], fall_exp[i], changes_exp));
        end

        expect_code = 1023;
        expect_ovr = 1'b1;
        for (int count = 0; count < 1024; count++) begin
            if (decision(f, count)) begin
                expect_code = count;
                expect_ovr = 1'b0;
                break;
            end
        end

        // SAMPLE rises in the cycle after the valid strobe, or at SAMPLE_ON if that is earlier
        if (COUNT_START + 2 + expect_code < SAMPLE_ON)
            check(rise_at[1] == COUNT_START + 2 + expect_code,
                  $sformatf("frame %0d: sample rises at %0d, want %0d after the decision", f, rise_at[1],
                            COUNT_START + 2 + expect_code));

        // The latch clock stops with the pulse that rises with valid
        latch_stop = expect_ovr ? RAMP_END - 1 : COUNT_START + 1 + expect_code;
        if (latch_stop > RAMP_END - 1)
            latch_stop = RAMP_END - 1;
        check(latch_first == LATCH_ON && latch_last == latch_stop && latch_pulses == latch_stop - LATCH_ON + 1,
              $sformatf("frame %0d: latch_clk pulses %0d to %0d, %0d pulses (want %0d to %0d, %0d pulses)",
                        f, latch_first, latch_last, latch_pulses, LATCH_ON, latch_stop,
                        latch_stop - LATCH_ON + 1));
        check(latch_late == 0,
              $sformatf("frame %0d: %0d latch_clk pulses after the valid strobe in cycle %0d", f, latch_late,
                        valid_at));
        check(valid_count == 1 && valid_at == COUNT_START + 1 + expect_code,
              $sformatf("frame %0d: one valid strobe in cycle %0d, got %0d in cycle %0d", f,
                        COUNT_START + 1 + expect_code, valid_count, valid_at));
        check(code_seen == expect_code && ovr_seen == expect_ovr,
              $sformatf("frame %0d: code %0d ovr %0d, want %0d ovr %0d", f, code_seen, ovr_seen,
                        expect_code, expect_ovr));
        $display("frame %0d: code %0d ovr %0d valid in cycle %0d", f, code_seen, ovr_seen, valid_at);
    endtask

    // Step the reference and compare every cycle
    bit latch_next = 1'b0;

    always @(posedge clk) begin
        int  absolute;
        bit  now_running;
        bit  want_track, want_sample, want_hold, want_ramp_rst, want_boost, want_latch;
        int  count;
        bit  ok;

        edges++;
        #0.5;

        now_running = rst_n && edges >= run_start && edges < run_stop;
        if (now_running) begin
            absolute = edges - run_start;
            if (running && cycle == FRAME_CYCLES - 1) begin
                check_frame(frame);
            end
            frame = frame_base + absolute / FRAME_CYCLES;
            cycle = absolute % FRAME_CYCLES;
            if (cycle == 0) begin
                clear_edges();
                found = 1'b0;
            end
        end else if (running) begin
            $display("frame %0d stopped in cycle %0d", frame, cycle);
        end
        running = now_running;

        // Reference outputs
        if (running) begin
            want_track    = cycle < TRACK_OFF || cycle >= TRACK_ON;
            want_sample   = cycle < SAMPLE_OFF || cycle >= SAMPLE_ON || found;
            want_hold     = cycle >= HOLD_ON && cycle < HOLD_OFF;
            want_ramp_rst = cycle < RAMP_START || cycle >= RAMP_END;
            want_boost    = cycle < BOOST_OFF || cycle >= RAMP_END;
            want_latch    = cycle >= LATCH_ON && cycle < RAMP_END && !found;
            ref_valid     = 1'b0;
            count = cycle - COUNT_START - 1;
            if (count >= 0 && count < 1024 && !found && (decision(frame, count) || count == 1023)) begin
                ref_valid = 1'b1;
                ref_code  = count;
                ref_ovr   = !decision(frame, count);
                found     = 1'b1;
            end
            latch_next = cycle + 1 >= LATCH_ON && cycle + 1 < RAMP_END && !found;
        end else begin
            // The gate latch lets the pulse that was already enabled through
            // on the edge that enters the held state after pd.
            {want_track, want_sample, want_hold, want_ramp_rst, want_boost} = 5'b11011;
            want_latch = rst_n && latch_next;
            latch_next = 1'b0;
            ref_valid = 1'b0;
            ref_code  = 0;
            ref_ovr   = 1'b0;
            found     = 1'b0;
        end

        ok = {track, sample, hold_gnd, ramp_rst, boost, latch_clk, ready, valid, ovr, code} ===
             {want_track, want_sample, want_hold, want_ramp_rst, want_boost, want_latch, running,
              ref_valid, ref_ovr, 10'(ref_code)};
        if (!ok) begin
            mismatches[running ? frame : MAX_FRAMES]++;
            if (reports < MAX_REPORTS)
                $display("DIFF  frame %0d cycle %0d: got %b%b%b%b%b%b ready %b valid %b ovr %b code %0d, want %b%b%b%b%b%b ready %b valid %b ovr %b code %0d",
                         frame, cycle, track, sample, hold_gnd, ramp_rst, boost, latch_clk, ready, valid, ovr,
                         code, want_track, want_sample, want_hold, want_ramp_rst, want_boost, want_latch,
                         running, ref_valid, ref_ovr, ref_code);
            reports++;
        end

        // Record the edges of the frame
        record_edges(running, cycle);
    end

    // The gated clock must be low in every low half of clk
    always @(negedge clk) begin
        #0.5;
        if (latch_clk !== 1'b0) begin
            mismatches[running ? frame : MAX_FRAMES]++;
            if (reports < MAX_REPORTS)
                $display("DIFF  frame %0d cycle %0d: latch_clk high while clk is low", frame, cycle);
            reports++;
        end
    end

    // Comparator latch model
    // It decides on each latch_clk rising edge and holds trip from
    // TRIP_DELAY after that edge to the next one.
    always @(posedge latch_clk) begin
        #(TRIP_DELAY);
        trip = decision(frame, cycle - COUNT_START);
    end

    // Report ready against the reference edge
    always @(posedge ready) begin
        check(edges == run_start, $sformatf("ready rises on edge %0d, want %0d", edges, run_start));
        $display("ready after edge %0d", edges);
    end

    // Stimulus helpers
    task automatic wait_cycle(input int f, input int c);
        wait (running && frame == f && cycle == c);
    endtask

    task automatic check_held(input string when);
        check({track, sample, hold_gnd, ramp_rst, boost, latch_clk, ready, valid, ovr, code} ===
              {6'b110110, 1'b0, 1'b0, 1'b0, 10'd0},
              $sformatf("held state %s", when));
    endtask

    initial begin
        for (int f = 0; f < MAX_FRAMES; f++) begin
            rise_from[f] = NEVER;
            pulse_at[f]  = -NEVER;
        end
        for (int f = 0; f <= MAX_FRAMES; f++)
            mismatches[f] = 0;
        clear_edges();

        // Frame stimulus
        rise_from[0] = 200;
        rise_from[1] = 777;
        rise_from[3] = -4;
        pulse_at[4]  = 300;
        rise_from[4] = 400;
        rise_from[5] = 900;
        rise_from[6] = 1023;
        rise_from[7] = 5;
        rise_from[8] = 64;

        // Reset
        $display("reset");
        #(10 * PERIOD + 1.0);
        check_held("in reset");
        rst_n = 1'b1;
        run_start = edges + RESET_TO_WAIT + WAKE_CYCLES;
        frame_base = 0;
        $display("reset released after edge %0d", edges);
        #(WAKE_CYCLES * PERIOD);
        check_held("in the wake-up wait");

        // Frames 0 to 4: codes 200, 777, overrange, 0, first trip 300
        wait_cycle(5, 600);
        #1.2;

        // Power-down pulse in frame 5, during counting
        $display("pd raised in frame 5 cycle %0d", cycle);
        pd = 1'b1;
        run_stop = edges + PD_TO_HELD;
        repeat (PD_TO_HELD + 1) @(posedge clk);
        #0.2;
        check_held("after pd");
        repeat (20) @(posedge clk);
        #1.3;
        pd = 1'b0;
        run_start = edges + PD_TO_WAIT + WAKE_CYCLES;
        run_stop = NEVER;
        frame_base = 6;
        $display("pd released after edge %0d", edges);
        #(100 * PERIOD);
        check_held("in the wait after pd");

        // Frames 6 and 7: codes 1023 and 5, then reset in frame 7
        wait_cycle(7, 300);
        @(negedge clk);
        #1.0;
        $display("rst_n asserted in frame 7 cycle %0d", cycle);
        rst_n = 1'b0;
        #0.1;
        check_held("at once after rst_n falls");
        run_start = NEVER;
        #(20 * PERIOD);
        rst_n = 1'b1;
        run_start = edges + RESET_TO_WAIT + WAKE_CYCLES;
        frame_base = 8;
        $display("reset released after edge %0d", edges);

        // Frame 8: code 64
        wait_cycle(9, 10);
        #1.0;

        for (int f = 0; f <= frame; f++)
            check(mismatches[f] == 0, $sformatf("frame %0d: %0d cycles differ from the reference", f,
                                                mismatches[f]));
        check(mismatches[MAX_FRAMES] == 0, $sformatf("held state: %0d cycles differ from the reference",
                                                     mismatches[MAX_FRAMES]));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "controller testbench failed");
        $finish;
    end

endmodule
