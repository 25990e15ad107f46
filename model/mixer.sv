`timescale 1ns / 1ps

module mixer #(
    parameter real RESISTANCE = 20.2e3
) (
    input  real  voltage,
    input  logic lo,
    input  logic en,
    output real  current
);

    // input resistors into the commutating switches, open while en is low
    assign current = !en ? 0.0 : lo ? voltage / RESISTANCE : -voltage / RESISTANCE;

endmodule
