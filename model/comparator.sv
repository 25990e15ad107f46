`timescale 1ns / 1ps

module comparator #(
    parameter real OFFSET = 0.0,
    parameter real NOISE_RMS = 0.0,
    parameter int  SEED = 1,
    parameter real DELAY_NS = 2.0
) (
    input  real  voltage,
    input  real  offset,
    input  logic cmp_clk,
    output logic decision
);

    int  seed = SEED;
    real noise;
    real level;

    initial decision = 1'b0;

    // The decision holds from one strobe to the next, as the SR latch behind the StrongARM holds it.
    always @(posedge cmp_clk) begin
        noise = NOISE_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
        level = voltage + OFFSET + offset + noise;
        decision <= #(DELAY_NS) level > 0.0;
    end

endmodule
