`timescale 1ns / 1ps

module calibration_bench #(
    parameter real SQUARER_GAIN = 5.38e-3,
    parameter real SQUARER_OFFSET = 0.0,
    parameter real TIA_GAIN = 5.50e3,
    parameter real TIA_NATURAL_HZ = 152.5e6,
    parameter real TIA_QUALITY = 0.80,
    parameter real INPUT_RESISTANCE = 20.2e3,
    parameter real INTEGRATOR_CAPACITANCE = 218.0e-15,
    parameter real INTEGRATOR_LEAK_S = 2.14e-6,
    parameter real TRIM_UNIT = 3.75e-9,
    parameter real TRIM_HALF = 1.90e-9,
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real NOISE_RMS = 0.0,
    parameter int  SEED = 1,
    parameter real STEP_NS = 1.0,
    parameter real OFFSET = 0.0,
    parameter int  LIMIT_BITS = 64
) ();

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sync = 1'b0;
    real        rf_level = 0.0;
    real        offset = OFFSET;
    logic       data = 1'b0;
    logic       decision;
    logic       lo, en, int_rst, cmp_clk, cal, half, bit_out, bit_valid, cal_done;
    logic [5:0] trim;
    logic       lo_late, en_late, int_rst_late, cmp_clk_late, cal_late, half_late;
    logic [5:0] trim_late;
    realtime    release_time;

    always #12.5 clk = !clk;

    control logic_under_test (.*);

    // the analog blocks see the logic's outputs 1 ns late, as behind the cosimulation's output delay
    assign #1 {lo_late, en_late, int_rst_late, cmp_clk_late, cal_late, half_late, trim_late} =
        {lo, en, int_rst, cmp_clk, cal, half, trim};

    chain_model #(
        .SQUARER_GAIN(SQUARER_GAIN), .SQUARER_OFFSET(SQUARER_OFFSET), .TIA_GAIN(TIA_GAIN),
        .TIA_NATURAL_HZ(TIA_NATURAL_HZ), .TIA_QUALITY(TIA_QUALITY), .INPUT_RESISTANCE(INPUT_RESISTANCE),
        .INTEGRATOR_CAPACITANCE(INTEGRATOR_CAPACITANCE), .INTEGRATOR_LEAK_S(INTEGRATOR_LEAK_S),
        .TRIM_UNIT(TRIM_UNIT), .TRIM_HALF(TRIM_HALF), .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
        .NOISE_RMS(NOISE_RMS), .SEED(SEED), .STEP_NS(STEP_NS)
    ) chain (
        .rf_level(rf_level), .data(data), .offset(offset), .lo(lo_late), .en(en_late),
        .int_rst(int_rst_late), .cmp_clk(cmp_clk_late), .cal(cal_late), .half(half_late),
        .trim(trim_late), .decision(decision));

    // The first strobe after cal_done reads the quiet input at the final code, noiselessly, with
    // the offsets that the comparator adds.
    initial begin
        #101 rst_n = 1'b1;
        release_time = $realtime;
        fork
            begin
                @(posedge cal_done);
                $display("done %.4f", ($realtime - release_time) / 500.0);
                @(posedge cmp_clk_late);
                $display("residual %.9e code %0d half %0d", chain.integrated + OFFSET + COMPARATOR_OFFSET,
                         trim_late, half_late);
            end
            begin
                #(LIMIT_BITS * 500.0);
                $display("no calibration within %0d bit periods", LIMIT_BITS);
            end
        join_any
        $finish;
    end

endmodule
