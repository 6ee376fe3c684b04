// kloslope reset test
`timescale 1ns / 1ps

module kloslope_reset_tb;

    localparam real PERIOD = 5.0;
    localparam int  CLOCKS = 4;

    logic       clk;
    logic       rst_n;
    logic       pd;
    real        vdda;
    real        vddd;
    real        vss;
    real        vin;
    real        vref;
    real        iref;
    logic [9:0] code;
    logic       valid;
    logic       ovr;
    logic       ready;

    kloslope_model dut (.*);

    // Output bits found unknown at any check, in the order ready, ovr, valid, code
    logic [12:0] outputs;
    logic [12:0] unknown = '0;

    assign outputs = {ready, ovr, valid, code};

    task automatic check_outputs(input string when);
        logic [12:0] bad;

        for (int i = 0; i < 13; i++)
            bad[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        unknown |= bad;
        if (bad == '0)
            $display("%0.1f ns, %s: ready %b ovr %b valid %b code %b, all known", $realtime, when, ready, ovr, valid,
                     code);
        else
            $display("%0.1f ns, %s: ready %b ovr %b valid %b code %b, %0d unknown", $realtime, when, ready, ovr,
                     valid, code, $countones(bad));
    endtask

    initial begin
        real not_a_number;
        int  count;

        // Drive every input unknown
        not_a_number = $bitstoreal(64'h7FF8000000000000);
        clk = 1'bx;
        rst_n = 1'bx;
        pd = 1'bx;
        vdda = not_a_number;
        vddd = not_a_number;
        vss = not_a_number;
        vin = not_a_number;
        vref = not_a_number;
        iref = not_a_number;
        #10;
        $display("%0.1f ns, before reset: ready %b ovr %b valid %b code %b", $realtime, ready, ovr, valid, code);

        // Assert reset with the clock still unknown
        rst_n = 1'b0;
        #1;
        check_outputs("reset asserted, clk unknown");

        // Run the clock with reset held
        clk = 1'b0;
        repeat (2 * CLOCKS) #(PERIOD / 2) clk = ~clk;
        #1;
        check_outputs($sformatf("reset held for %0d clocks", CLOCKS));

        count = $countones(unknown);
        $display("logic.reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
