`timescale 1ns / 1ps

module squarer #(
    parameter real   GAIN = 5.38e-3,
    parameter real   OFFSET = 0.0,
    parameter real   LO_HZ = 20.0e6,
    parameter real   STEP_NS = 0.25,
    parameter        STIMULUS = ""
) (
    input  logic tick,
    input  real  rf_level,
    input  logic data,
    input  logic cal,
    output real  current
);

    real reference[$];
    real product[$];
    real square;
    real sign;
    int  index;

    // The stimulus file holds the low-pass part of the squared bench signal, normalised to 1 V rms,
    // as a bit-independent part and a part that takes the bit's sign, one line a time step.
    initial begin
        int  file;
        int  count;
        real time_s, level, signed_level;

        if (STIMULUS != "") begin
            file = $fopen(STIMULUS, "r");
            if (file == 0) $fatal(1, "squarer: cannot open %s", STIMULUS);
            while (!$feof(file)) begin
                count = $fscanf(file, "%f %f %f\n", time_s, level, signed_level);
                if (count != 3) $fatal(1, "squarer: unreadable line %0d of %s", reference.size() + 1, STIMULUS);
                if ($abs(time_s - 1.0e-9 * STEP_NS * reference.size()) > 1.0e-15)
                    $fatal(1, "squarer: %s is not on the model's %g ns step", STIMULUS, STEP_NS);
                reference.push_back(level);
                product.push_back(signed_level);
            end
            $fclose(file);
        end
    end

    // low-pass square to current, the input shorted while cal is high
    always @(posedge tick) begin
        sign = data ? 1.0 : -1.0;
        if (STIMULUS == "") begin
            square = rf_level ** 2 * (1.0 + sign * $sin(2.0 * 3.14159265358979 * LO_HZ * 1.0e-9 * $realtime));
        end else begin
            index = $rtoi($realtime / STEP_NS + 0.5);
            if (index < reference.size()) square = rf_level ** 2 * (reference[index] + sign * product[index]);
            else square = 0.0;
        end
        current <= cal ? OFFSET : GAIN * square + OFFSET;
    end

endmodule
