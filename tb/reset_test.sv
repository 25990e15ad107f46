`timescale 1ns / 1ps

module reset_test;

    localparam real CLK_PERIOD = 25.0;
    localparam int OUTPUTS = 15;
    localparam int WATCHED_CYCLES = 30 * 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       sync = 1'b0;
    logic       decision = 1'b0;
    logic       lo, en, int_rst, cmp_clk, cal, half, bit_out, bit_valid, cal_done;
    logic [5:0] trim;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] ever_unknown = '0;
    logic               watching = 1'b0;
    int                 seed = 7;

    control dut (.*);

    assign outputs = {lo, en, int_rst, cmp_clk, cal, trim, half, bit_out, bit_valid, cal_done};

    always #(CLK_PERIOD / 2) clk = !clk;

    function automatic int count_unknown(logic [OUTPUTS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // decisions of either value, changed away from the sampling edge
    always @(negedge clk) decision <= 1'($urandom(seed));

    // a bit xored with itself stays unknown only where it is X or Z
    always @(clk)
        if (watching) ever_unknown <= ever_unknown | outputs ^ outputs;

    initial begin
        // every register starts unknown
        repeat (3) @(posedge clk);
        #1;
        if (count_unknown(outputs) != OUTPUTS)
            $fatal(1, "only %0d of %0d outputs start unknown", count_unknown(outputs), OUTPUTS);

        // reset applied and released between clock edges
        #(0.3 * CLK_PERIOD) rst_n = 1'b0;
        #1 watching = 1'b1;
        repeat (5) @(posedge clk);
        #(0.4 * CLK_PERIOD) rst_n = 1'b1;

        repeat (WATCHED_CYCLES) @(posedge clk);
        #1;
        if (!cal_done) $fatal(1, "cal_done never rose after the reset release");
        $display("reset_unknowns = %0d", count_unknown(ever_unknown));
        $finish;
    end

endmodule
