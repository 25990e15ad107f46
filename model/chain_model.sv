`timescale 1ns / 1ps

module chain_model #(
    parameter real   SQUARER_GAIN = 5.38e-3,
    parameter real   SQUARER_OFFSET = 0.0,
    parameter real   TIA_GAIN = 5.50e3,
    parameter real   TIA_NATURAL_HZ = 152.5e6,
    parameter real   TIA_QUALITY = 0.80,
    parameter real   INPUT_RESISTANCE = 20.2e3,
    parameter real   INTEGRATOR_CAPACITANCE = 218.0e-15,
    parameter real   INTEGRATOR_LEAK_S = 2.14e-6,
    parameter real   TRIM_UNIT = 3.75e-9,
    parameter real   TRIM_HALF = 1.90e-9,
    parameter real   COMPARATOR_OFFSET = 0.0,
    parameter real   NOISE_RMS = 4.78e-3,
    parameter int    SEED = 1,
    parameter real   STEP_NS = 0.25,
    parameter        STIMULUS = ""
) (
    input  real        rf_level,   // received level of the present bit, V rms at the 2 x 50 ohm source
    input  logic       data,       // the bit the received signal carries
    input  real        offset,     // V at the comparator's input, added to the integrator's output
    input  logic       lo, en, int_rst, cmp_clk, cal, half,
    input  logic [5:0] trim,
    output logic       decision
);

    logic tick = 1'b0;
    real  square_current;
    real  tia_voltage;
    real  mixer_current;
    real  trim_current;
    real  integrated;

    always #(STEP_NS / 2.0) tick = !tick;

    squarer #(.GAIN(SQUARER_GAIN), .OFFSET(SQUARER_OFFSET), .STEP_NS(STEP_NS), .STIMULUS(STIMULUS)) squarer (
        .tick(tick), .rf_level(rf_level), .data(data), .cal(cal), .current(square_current));

    tia #(.GAIN(TIA_GAIN), .NATURAL_HZ(TIA_NATURAL_HZ), .QUALITY(TIA_QUALITY), .STEP_NS(STEP_NS)) tia (
        .tick(tick), .current(square_current), .voltage(tia_voltage));

    mixer #(.RESISTANCE(INPUT_RESISTANCE)) mixer (
        .voltage(tia_voltage), .lo(lo), .en(en), .current(mixer_current));

    trim_dac #(.UNIT(TRIM_UNIT), .HALF(TRIM_HALF)) trim_dac (
        .trim(trim), .half(half), .current(trim_current));

    integrator #(.CAPACITANCE(INTEGRATOR_CAPACITANCE), .LEAK_S(INTEGRATOR_LEAK_S), .STEP_NS(STEP_NS)) integrator (
        .tick(tick), .signal_current(mixer_current), .trim_current(trim_current), .int_rst(int_rst),
        .voltage(integrated));

    comparator #(.OFFSET(COMPARATOR_OFFSET), .NOISE_RMS(NOISE_RMS), .SEED(SEED)) comparator (
        .voltage(integrated), .offset(offset), .cmp_clk(cmp_clk), .decision(decision));

endmodule
