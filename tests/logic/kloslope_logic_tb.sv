// kloslope controller bench on the model
`timescale 1ns / 1ps

module kloslope_logic_tb;

    `include "frame_table.svh"

    localparam int CHANGE_CYCLE = 600;

    localparam real PERIOD      = 5.0;
    localparam int  NEVER       = 32'h7fffffff;
    localparam int  FRAMES      = 12;
    localparam int  EDGE_LIMIT  = 20 * FRAME_CYCLES;
    localparam int  MAX_REPORTS = 5;

    // Cases
    localparam int CASE_CODES = 0;
    localparam int CASE_OVER  = 1;
    localparam int CASE_BELOW = 2;
    localparam int CASE_PD    = 3;
    localparam int CASE_WAKE  = 4;
    localparam int CASE_RESET = 5;
    localparam int CASE_VALID = 6;
    localparam int CASE_READY = 7;
    localparam int CASE_LATCH = 8;
    localparam int CASE_LINES = 9;
    localparam int CASES      = 10;

    logic       clk;
    logic       rst_n;
    logic       pd;
    real        vdda = 1.8;
    real        vddd = 1.8;
    real        vss = 0.0;
    real        vin;
    real        vref = 0.45;
    real        iref = 10.0e-6;
    logic [9:0] code;
    logic       valid;
    logic       ovr;
    logic       ready;

    kloslope_model dut (.*);

    // Controller lines
    wire track     = dut.controller.track;
    wire sample    = dut.controller.sample;
    wire hold_gnd  = dut.controller.hold_gnd;
    wire ramp_rst  = dut.controller.ramp_rst;
    wire boost     = dut.controller.boost;
    wire latch_clk = dut.controller.latch_clk;

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Inputs and codes, per frame
    // With the ideal set the ramp rises 0.5 mV a count from RAMP_START, so
    // code k covers inputs from (LEAD - 1 + k) to (LEAD + k) times 0.5 mV.
    // Frame 7 is cut by pd and frame 9 by rst_n.
    localparam int  LEAD     = COUNT_START - RAMP_START;
    localparam real STEP_V   = 0.5e-3;

    // Input in the middle of code k, or just below code 1 for code 0
    function automatic real level_for(input int code);
        if (code == 0)
            return (LEAD - 0.2) * STEP_V;
        return (LEAD + code - 0.5) * STEP_V;
    endfunction

    real frame_vin  [FRAMES];
    int  frame_code [FRAMES];
    bit  frame_ovr  [FRAMES];
    int  frame_case [FRAMES];

    task automatic plan(input int f, input real level, input int result, input bit over, input int which);
        frame_vin[f]  = level;
        frame_code[f] = result;
        frame_ovr[f]  = over;
        frame_case[f] = which;
    endtask

    // Results
    string case_name   [CASES];
    string case_reason [CASES];
    int    case_checks [CASES];
    int    case_failed [CASES];

    function automatic string checks(input int count);
        if (count == 1)
            return "check";
        return "checks";
    endfunction

    task automatic check(input int which, input bit ok, input string what);
        case_checks[which]++;
        if (!ok) begin
            case_failed[which]++;
            if (case_failed[which] == 1)
                case_reason[which] = what;
            if (case_failed[which] <= MAX_REPORTS)
                $display("FAIL  %0.1f ns  %s: %s", $realtime, case_name[which], what);
        end
    endtask

    // Reference timing, in clk edges counted from time 0
    int edges = 0;
    int run_start = NEVER;
    int run_stop = NEVER;
    int frame_base = 0;
    int wait_from = 0;
    int held_case = CASE_RESET;

    // Reference state of the cycle after the latest edge
    bit running = 1'b0;
    int frame = -1;
    int cycle = 0;
    bit found = 1'b0;
    bit latch_next = 1'b0;
    bit ref_valid;

    `include "frame_watch.svh"

    // Check a whole frame
    task automatic check_frame(input int f);
        int  rise_want [5];
        int  fall_want [5];
        int  result;
        bit  over;
        int  strobe;
        int  latch_stop;

        // SAMPLE rises in the cycle after the strobe, or at SAMPLE_ON if that comes first
        rise_want = '{TRACK_ON, SAMPLE_ON, HOLD_ON, RAMP_END, RAMP_END};
        if (COUNT_START + 2 + frame_code[f] < SAMPLE_ON)
            rise_want[1] = COUNT_START + 2 + frame_code[f];
        fall_want = '{TRACK_OFF, SAMPLE_OFF, HOLD_OFF, RAMP_START, BOOST_OFF};
        for (int i = 0; i < 5; i++)
            check(CASE_LINES, rise_at[i] == rise_want[i] && fall_at[i] == fall_want[i] && changes[i] == 2,
                  $sformatf("frame %0d: %s rises in cycle %0d and falls in %0d with %0d changes, want %0d, %0d, 2",
                            f, line_name[i], rise_at[i], fall_at[i], changes[i], rise_want[i], fall_want[i]));

        result = frame_code[f];
        over = frame_ovr[f];
        check(frame_case[f], code_seen == result && ovr_seen == over,
              $sformatf("frame %0d, vin %0.5f V: code %0d ovr %0d, want %0d ovr %0d", f, frame_vin[f], code_seen,
                        ovr_seen, result, over));

        // The strobe follows the decision by one cycle, and the latch clock
        // stops with the pulse that rises together with it
        strobe = COUNT_START + 1 + result;
        check(CASE_VALID, valid_count == 1 && valid_at == strobe,
              $sformatf("frame %0d: %0d valid strobe(s), in cycle %0d, want one in cycle %0d", f, valid_count,
                        valid_at, strobe));
        latch_stop = strobe < RAMP_END - 1 ? strobe : RAMP_END - 1;
        check(CASE_LATCH, latch_first == LATCH_ON && latch_last == latch_stop
                          && latch_pulses == latch_stop - LATCH_ON + 1,
              $sformatf("frame %0d: latch_clk pulses in cycles %0d to %0d, %0d in all, want %0d to %0d, %0d", f,
                        latch_first, latch_last, latch_pulses, LATCH_ON, latch_stop, latch_stop - LATCH_ON + 1));
        check(CASE_LATCH, latch_late == 0,
              $sformatf("frame %0d: %0d latch_clk pulse(s) after the decision", f, latch_late));
        $display("frame %0d: vin %0.5f V, code %0d ovr %0d, valid in cycle %0d", f, frame_vin[f], code_seen,
                 ovr_seen, valid_at);
    endtask

    // Check a frame cut by pd or rst_n
    task automatic check_cut(input int f, input int last_cycle);
        check(held_case, valid_count == 0,
              $sformatf("frame %0d: valid strobe in cycle %0d of a frame cut in cycle %0d", f, valid_at,
                        last_cycle));
        $display("frame %0d: cut in cycle %0d", f, last_cycle);
    endtask

    // Step the reference and compare every cycle
    always @(posedge clk) begin
        int absolute;
        bit now_running;
        bit want_latch;
        int count;
        int result;

        edges++;
        if (edges > EDGE_LIMIT)
            $fatal(1, "kloslope_logic_tb: no end after %0d clk edges", EDGE_LIMIT);
        #0.5;

        now_running = rst_n === 1'b1 && edges >= run_start && edges < run_stop;
        if (now_running) begin
            absolute = edges - run_start;
            if (running && cycle == FRAME_CYCLES - 1)
                check_frame(frame);
            frame = frame_base + absolute / FRAME_CYCLES;
            cycle = absolute % FRAME_CYCLES;
            if (cycle == 0) begin
                clear_edges();
                found = 1'b0;
            end
            if (cycle == CHANGE_CYCLE && frame + 1 < FRAMES)
                vin = frame_vin[frame + 1];
        end else if (running) begin
            check_cut(frame, cycle);
        end
        running = now_running;

        if (running) begin
            // Lines and strobe of the frame table
            check(CASE_LINES, {track, sample, hold_gnd, ramp_rst, boost} === {
                      cycle < TRACK_OFF || cycle >= TRACK_ON, cycle < SAMPLE_OFF || cycle >= SAMPLE_ON || found,
                      cycle >= HOLD_ON && cycle < HOLD_OFF, cycle < RAMP_START || cycle >= RAMP_END,
                      cycle < BOOST_OFF || cycle >= RAMP_END},
                  $sformatf("frame %0d cycle %0d: track, sample, hold_gnd, ramp_rst, boost = %b%b%b%b%b", frame,
                            cycle, track, sample, hold_gnd, ramp_rst, boost));
            want_latch = cycle >= LATCH_ON && cycle < RAMP_END && !found;
            ref_valid = 1'b0;
            count = cycle - COUNT_START - 1;
            result = frame < FRAMES ? frame_code[frame] : NEVER;
            if (count >= 0 && count < 1024 && !found && count == result) begin
                ref_valid = 1'b1;
                found = 1'b1;
            end
            latch_next = cycle + 1 >= LATCH_ON && cycle + 1 < RAMP_END && !found;
            check(CASE_VALID, valid === ref_valid,
                  $sformatf("frame %0d cycle %0d: valid %b, want %b", frame, cycle, valid, ref_valid));
        end else begin
            // Check the held state
            // The gate latch lets the pulse that was already enabled through
            // on the edge that enters the held state after pd.
            check(held_case, {track, sample, hold_gnd, ramp_rst, boost, valid, ovr, code} === {5'b11011, 12'd0},
                  $sformatf("held: track, sample, hold_gnd, ramp_rst, boost = %b%b%b%b%b, valid %b ovr %b code %0d",
                            track, sample, hold_gnd, ramp_rst, boost, valid, ovr, code));
            want_latch = rst_n === 1'b1 && latch_next;
            latch_next = 1'b0;
        end
        check(CASE_LATCH, latch_clk === want_latch,
              $sformatf("frame %0d cycle %0d: latch_clk %b, want %b", frame, cycle, latch_clk, want_latch));
        check(CASE_READY, ready === running,
              $sformatf("edge %0d: ready %b, want %b", edges, ready, running));

        // Record the edges of the frame
        record_edges(running, cycle);
    end

    // Check that every latch clock edge is a clk edge of the same sense
    function automatic real phase();
        return $realtime - PERIOD * $floor($realtime / PERIOD);
    endfunction

    always @(posedge latch_clk)
        check(CASE_LATCH, clk === 1'b1 && phase() == PERIOD / 2,
              $sformatf("latch_clk rises %0.3f ns into the clk period, clk %b", phase(), clk));

    always @(negedge latch_clk)
        check(CASE_LATCH, clk === 1'b0 && phase() == 0.0,
              $sformatf("latch_clk falls %0.3f ns into the clk period, clk %b", phase(), clk));

    always @(negedge clk) begin
        #0.5;
        check(CASE_LATCH, latch_clk === 1'b0, $sformatf("latch_clk %b while clk is low", latch_clk));
    end

    // Check ready against the reference edge
    always @(posedge ready) begin
        check(CASE_READY, edges == run_start, $sformatf("ready rises on edge %0d, want %0d", edges, run_start));
        check(held_case, edges == run_start,
              $sformatf("ready rises %0d edges after the wait began, want %0d", edges - wait_from,
                        run_start - wait_from));
        $display("ready on edge %0d, %0d edges after the wait began", edges, edges - wait_from);
    end

    // Stimulus helpers
    task automatic wait_cycle(input int f, input int c);
        wait (running && frame == f && cycle == c);
    endtask

    task automatic check_held(input int which, input string when);
        check(which, {track, sample, hold_gnd, ramp_rst, boost, latch_clk, ready, valid, ovr, code} ===
                     {6'b110110, 13'd0},
              $sformatf("held state %s: track, sample, hold_gnd, ramp_rst, boost, latch_clk = %b%b%b%b%b%b, ready %b valid %b ovr %b code %0d",
                        when, track, sample, hold_gnd, ramp_rst, boost, latch_clk, ready, valid, ovr, code));
    endtask

    initial begin
        int failures;

        case_name[CASE_CODES] = "conversion codes";
        case_name[CASE_OVER]  = "overrange";
        case_name[CASE_BELOW] = "input below zero";
        case_name[CASE_PD]    = "power-down in a frame";
        case_name[CASE_WAKE]  = "wake-up wait and first code";
        case_name[CASE_RESET] = "reset in a frame";
        case_name[CASE_VALID] = "one valid strobe a frame";
        case_name[CASE_READY] = "ready";
        case_name[CASE_LATCH] = "latch clock pulses";
        case_name[CASE_LINES] = "frame sequence";
        for (int i = 0; i < CASES; i++) begin
            case_reason[i] = "";
            case_checks[i] = 0;
            case_failed[i] = 0;
        end
        clear_edges();

        // Frame plan
        plan(0, level_for(5), 5, 1'b0, CASE_CODES);
        plan(1, level_for(185), 185, 1'b0, CASE_CODES);
        plan(2, level_for(485), 485, 1'b0, CASE_CODES);
        plan(3, 0.6, 1023, 1'b1, CASE_OVER);
        plan(4, -50.0e-3, 0, 1'b0, CASE_BELOW);
        plan(5, level_for(1023), 1023, 1'b0, CASE_CODES);
        plan(6, level_for(1), 1, 1'b0, CASE_CODES);
        plan(7, level_for(585), 585, 1'b0, CASE_PD);
        plan(8, level_for(385), 385, 1'b0, CASE_WAKE);
        plan(9, level_for(785), 785, 1'b0, CASE_RESET);
        plan(10, level_for(85), 85, 1'b0, CASE_RESET);
        plan(11, level_for(0), 0, 1'b0, CASE_CODES);

        // Reset
        $display("reset");
        rst_n = 1'b0;
        pd = 1'b0;
        vin = frame_vin[0];
        #(10 * PERIOD + 1.0);
        check_held(CASE_RESET, "in reset");
        rst_n = 1'b1;
        wait_from = edges;
        run_start = edges + RESET_TO_WAIT + WAKE_CYCLES;
        frame_base = 0;
        $display("reset released after edge %0d", edges);
        #(WAKE_CYCLES * PERIOD);
        check_held(CASE_RESET, "in the wake-up wait");

        // Frames 0 to 6, then pd during the count of frame 7
        wait_cycle(7, 400);
        #1.2;
        $display("pd raised in frame 7 cycle %0d", cycle);
        pd = 1'b1;
        held_case = CASE_PD;
        run_stop = edges + PD_TO_HELD;
        vin = frame_vin[8];
        repeat (PD_TO_HELD + 1) @(posedge clk);
        #0.2;
        check_held(CASE_PD, "after pd");
        repeat (20) @(posedge clk);
        #1.3;
        check_held(CASE_PD, "at the end of pd");
        pd = 1'b0;
        held_case = CASE_WAKE;
        wait_from = edges;
        run_start = edges + PD_TO_WAIT + WAKE_CYCLES;
        run_stop = NEVER;
        frame_base = 8;
        $display("pd released after edge %0d", edges);
        #(100 * PERIOD);
        check_held(CASE_WAKE, "in the wait after pd");

        // Frame 8, then rst_n during the count of frame 9
        wait_cycle(9, 300);
        @(negedge clk);
        #1.0;
        $display("rst_n asserted in frame 9 cycle %0d", cycle);
        rst_n = 1'b0;
        held_case = CASE_RESET;
        #0.1;
        check_held(CASE_RESET, "at once after rst_n falls");
        run_start = NEVER;
        vin = frame_vin[10];
        #(20 * PERIOD);
        rst_n = 1'b1;
        wait_from = edges;
        run_start = edges + RESET_TO_WAIT + WAKE_CYCLES;
        frame_base = 10;
        $display("reset released after edge %0d", edges);

        // Frames 10 and 11
        wait_cycle(FRAMES, 10);
        #1.0;

        // Report every case
        failures = 0;
        for (int i = 0; i < CASES; i++) begin
            if (case_failed[i] == 0) begin
                $display("case %s: PASS, %0d %s", case_name[i], case_checks[i], checks(case_checks[i]));
            end else begin
                failures++;
                $display("case %s: FAIL, %0d of %0d %s, first: %s", case_name[i], case_failed[i], case_checks[i],
                         checks(case_checks[i]), case_reason[i]);
            end
        end
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
