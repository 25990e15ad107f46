`timescale 1ns / 1ps

module chain_model_bench #(
    parameter real          SQUARER_GAIN = 5.38e-3,
    parameter real          SQUARER_OFFSET = 0.0,
    parameter real          TIA_GAIN = 5.50e3,
    parameter real          TIA_NATURAL_HZ = 152.5e6,
    parameter real          TIA_QUALITY = 0.80,
    parameter real          INPUT_RESISTANCE = 20.2e3,
    parameter real          INTEGRATOR_CAPACITANCE = 218.0e-15,
    parameter real          INTEGRATOR_LEAK_S = 2.14e-6,
    parameter real          TRIM_UNIT = 3.75e-9,
    parameter real          TRIM_HALF = 1.90e-9,
    parameter real          COMPARATOR_OFFSET = 0.0,
    parameter real          NOISE_RMS = 0.0,
    parameter int           SEED = 1,
    parameter real          STEP_NS = 0.25,
    parameter               STIMULUS = "",
    parameter real          LEVEL = 10.0e-3,
    parameter real          OFFSET = 0.0,
    parameter int           COUNT = 2,
    parameter logic [255:0] PATTERN = 256'b01,
    parameter real          START_NS = 50.0,
    parameter logic [5:0]   TRIM = 6'b100000,
    parameter logic         HALF = 1'b1
) ();

    real        rf_level = LEVEL;
    real        offset = OFFSET;
    logic       data = PATTERN[0];
    logic       lo = 1'b0, en = 1'b1, int_rst = 1'b1, cmp_clk = 1'b0, cal = 1'b0, half = HALF;
    logic [5:0] trim = TRIM;
    logic       decision;
    real        held;

    chain_model #(
        .SQUARER_GAIN(SQUARER_GAIN), .SQUARER_OFFSET(SQUARER_OFFSET), .TIA_GAIN(TIA_GAIN),
        .TIA_NATURAL_HZ(TIA_NATURAL_HZ), .TIA_QUALITY(TIA_QUALITY), .INPUT_RESISTANCE(INPUT_RESISTANCE),
        .INTEGRATOR_CAPACITANCE(INTEGRATOR_CAPACITANCE), .INTEGRATOR_LEAK_S(INTEGRATOR_LEAK_S),
        .TRIM_UNIT(TRIM_UNIT), .TRIM_HALF(TRIM_HALF), .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
        .NOISE_RMS(NOISE_RMS), .SEED(SEED), .STEP_NS(STEP_NS), .STIMULUS(STIMULUS)
    ) chain (.*);

    // Each control edge comes 1 ns after its clk edge, as the cosimulated logic places it, and the
    // strobe half a clk into cycle 18. The frame starts from reset with cycle 0 at START_NS.
    initial begin
        #(START_NS + 1.0);
        for (int bit_index = 0; bit_index < COUNT; bit_index++) begin
            data = PATTERN[bit_index];
            for (int cycle = 0; cycle < 20; cycle++) begin
                lo = (cycle % 2 == 0);
                en = (cycle != 18);
                int_rst = (cycle == 19);
                #12.5;
                if (cycle == 18) begin
                    held = chain.integrated;
                    cmp_clk = 1'b1;
                end
                if (cycle == 19) cmp_clk = 1'b0;
                #12.5;
                if (cycle == 18) $display("bit %0d data %0d integrated %.9e decision %0d", bit_index, data, held, decision);
            end
        end
        $finish;
    end

endmodule
