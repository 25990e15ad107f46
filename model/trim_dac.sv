`timescale 1ns / 1ps

module trim_dac #(
    parameter real UNIT = 3.75e-9,
    parameter real HALF = 1.90e-9
) (
    input  logic [5:0] trim,
    input  logic       half,
    output real        current
);

    // Each code bit steers its units to one side, so the sides differ by 2 code - 63 units, and the
    // half unit goes to the negative side while half is high.
    assign current = UNIT * (2.0 * trim - 63.0) + (half ? -HALF : HALF);

endmodule
