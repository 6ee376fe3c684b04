// kloslope model comparator noise check
`timescale 1ns / 1ps

module model_noise_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    real        vdda = 1.8;
    real        vddd = 1.8;
    real        vss = 0.0;
    real        vin = 0.0;
    real        vref = 0.45;
    real        iref = 10.0e-6;
    logic [9:0] code;
    logic       valid;
    logic       ovr;
    logic       ready;

    kloslope_model dut (.*);

    // Draw the comparator noise at even spacing, with the controller held in reset
    initial begin
        string text;
        real   spacing;
        int    draws;
        real   level;
        real   previous;
        real   square_sum;
        real   product_sum;

        #1;
        if (!$value$plusargs("spacing=%s", text))
            $fatal(1, "model_noise_tb: +spacing= is missing");
        spacing = text.atoreal();
        draws = 40000;
        square_sum = 0.0;
        product_sum = 0.0;
        previous = 0.0;
        for (int i = 0; i < draws; i++) begin
            level = dut.comparator_noise(i * spacing);
            square_sum += level * level;
            if (i > 0)
                product_sum += level * previous;
            previous = level;
        end
        $display("rms = %.6e", $sqrt(square_sum / draws));
        $display("correlation = %.6f", product_sum / (draws - 1) / (square_sum / draws));
        $finish;
    end

endmodule
