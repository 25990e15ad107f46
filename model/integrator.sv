`timescale 1ns / 1ps

module integrator #(
    parameter real CAPACITANCE = 218.0e-15,
    parameter real LEAK_S = 2.14e-6,
    parameter real STEP_NS = 0.25
) (
    input  logic tick,
    input  real  signal_current,
    input  real  trim_current,
    input  logic int_rst,
    output real  voltage
);

    localparam real DECAY = $exp(-1.0e-9 * STEP_NS / LEAK_S);

    // leaky integration, exact for a current held over the step
    always @(posedge tick)
        if (int_rst) voltage <= 0.0;
        else voltage <= DECAY * voltage + (1.0 - DECAY) * LEAK_S / CAPACITANCE * (signal_current + trim_current);

endmodule
