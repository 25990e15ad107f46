`timescale 1ns / 1ps

module tia #(
    parameter real GAIN = 5.50e3,
    parameter real NATURAL_HZ = 152.5e6,
    parameter real QUALITY = 0.80,
    parameter real STEP_NS = 0.25
) (
    input  logic tick,
    input  real  current,
    output real  voltage
);

    localparam real OMEGA = 2.0 * 3.14159265358979 * NATURAL_HZ;
    // Substeps keep omega times the substep at 0.05 or less, where the integration is stable and
    // its phase error at the natural frequency stays under a degree.
    localparam int  SUBSTEPS = $rtoi(OMEGA * 1.0e-9 * STEP_NS / 0.05) + 1;
    localparam real H = 1.0e-9 * STEP_NS / SUBSTEPS;

    real output_level = 0.0;
    real slope = 0.0;

    // second-order closed loop, semi-implicit Euler on substeps
    always @(posedge tick) begin
        for (int step = 0; step < SUBSTEPS; step++) begin
            slope = slope + H * (OMEGA ** 2 * (GAIN * current - output_level) - OMEGA / QUALITY * slope);
            output_level = output_level + H * slope;
        end
        voltage <= output_level;
    end

endmodule
