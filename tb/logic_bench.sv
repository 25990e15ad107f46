`timescale 1ns / 1ps

module logic_bench;

    localparam real CLK_PERIOD = 25.0;
    localparam int  BIT_CYCLES = 20;
    localparam real BIT_PERIOD = BIT_CYCLES * CLK_PERIOD;
    localparam int  CAL_LIMIT_BITS = 64;
    localparam real SIGNAL_RMS = 10.0e-3;
    localparam logic [7:0] PATTERN = 8'b10111001;
    localparam int  PATTERN_BITS = 8;
    localparam real PUSH_V = 1.0;
    localparam int  PRINTED_FAILURES = 30;
    localparam int  NOISY_CALIBRATIONS = 24;
    localparam int  WRONG_PER_MILLE = 300;
    localparam int  MOST_VOTES = 15;

    // rising clk edges fall on the zero crossings of the model's 20 MHz product
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       sync = 1'b0;
    logic       data = 1'b0;
    real        rf_level = 0.0;
    real        offset = 0.0;
    real        vote_push = 0.0;
    real        chain_offset;
    logic       decision;
    logic       lo, en, int_rst, cmp_clk, cal, half, bit_out, bit_valid, cal_done;
    logic [5:0] trim;

    real        quiet = 0.0;
    logic [5:0] reference_trim = '0;
    logic       reference_half = 1'b1;
    logic       reference_decision;

    logic       watching = 1'b0;
    int         failures = 0;
    int         checks = 0;

    // votes the bench forces, +1 high, -1 low and 0 left to the model, by step and vote
    int         vote_plan [6][MOST_VOTES];
    int         noise_seed = 17;
    real        shortest_bits = 1.0e9;
    real        longest_bits = 0.0;

    control dut (.*);

    assign chain_offset = offset + vote_push;

    // Decisions are noiseless so that each case has one right answer. The vote case pushes single
    // votes the wrong way instead.
    chain_model #(.NOISE_RMS(0.0)) chain (
        .rf_level(rf_level), .data(data), .offset(chain_offset), .lo(lo), .en(en), .int_rst(int_rst),
        .cmp_clk(cmp_clk), .cal(cal), .half(half), .trim(trim), .decision(decision));

    // a copy on the logic's timing at codes the bench sets
    chain_model #(.NOISE_RMS(0.0)) reference (
        .rf_level(quiet), .data(1'b0), .offset(offset), .lo(lo), .en(en), .int_rst(int_rst),
        .cmp_clk(cmp_clk), .cal(1'b1), .half(reference_half), .trim(reference_trim),
        .decision(reference_decision));

    always #(CLK_PERIOD / 2) clk = !clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINTED_FAILURES) $display("failed at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) fail(what);
    endtask

    function automatic int edge_index();
        return $rtoi($realtime / CLK_PERIOD + 0.5);
    endfunction

    // a rising edge at a given clk cycle of the transmitter's frame, whose bits start at 0 ns
    task automatic wait_frame_cycle(input int cycle);
        do @(posedge clk); while (edge_index() % BIT_CYCLES != cycle);
    endtask

    // rules that hold in every state once reset has been applied, a quarter clk after each edge
    always @(clk) begin
        #(CLK_PERIOD / 4);
        if (watching) begin
            if (bit_valid && !cal_done) fail("bit_valid before cal_done");
            if (cal !== !cal_done) fail("cal and cal_done disagree");
            if (cal_done && half) fail("half unit on after calibration");
        end
    end

    always @(trim)
        if (watching && rst_n && cal_done) fail("trim moved after calibration");

    task automatic wait_cal_done(input string name, input real released);
        bit  timed_out = 1'b0;
        real bits;

        fork
            @(posedge cal_done);
            begin
                #(CAL_LIMIT_BITS * BIT_PERIOD - ($realtime - released));
                timed_out = 1'b1;
            end
        join_any
        disable fork;

        check(!timed_out, $sformatf("%s: cal_done within %0d bit periods of the release", name, CAL_LIMIT_BITS));
        if (!timed_out) begin
            #1;
            check(!cal && !half && lo && !int_rst, $sformatf("%s: cal_done rises on a bit boundary", name));
            bits = ($realtime - 1 - released) / BIT_PERIOD;
            if (bits < shortest_bits) shortest_bits = bits;
            if (bits > longest_bits) longest_bits = bits;
            $display("%s: offset %0.3f V, code %0d, cal_done %0.2f bit periods after the release",
                     name, offset, trim, bits);
        end
    endtask

    // Holds reset for a few cycles and releases it 0.3 clk after the edge that starts the given cycle
    // of the transmitter's frame. The logic's own frame starts three edges later.
    task automatic calibrate(input string name, input real case_offset, input int release_cycle);
        real released;

        rst_n = 1'b0;
        offset = case_offset;
        repeat (3) @(posedge clk);
        watching = 1'b1;
        wait_frame_cycle(release_cycle);
        #(0.3 * CLK_PERIOD) rst_n = 1'b1;
        released = $realtime;
        wait_cal_done(name, released);
    endtask

    // the copy's decision is read where the logic reads its own, as the comparator is released
    task automatic reference_decide(input logic [5:0] code, output logic decided);
        @(posedge int_rst);
        reference_trim = code;
        reference_half = 1'b1;
        @(posedge cmp_clk);
        @(negedge cmp_clk) decided = reference_decision;
    endtask

    // The search ran with the half unit on, so its code is the one nearest the null when the copy
    // decides low at that code and high at the code above, both with the half unit on. Only the
    // first applies at 63 and only the second at 0.
    task automatic check_code(input string name);
        logic [5:0] code;
        logic       below;
        logic       above;

        code = trim;
        if (code != 6'd0) begin
            reference_decide(code, below);
            check(below === 1'b0, $sformatf("%s: code %0d decides low", name, code));
        end
        if (code != 6'd63) begin
            reference_decide(code + 6'd1, above);
            check(above === 1'b1, $sformatf("%s: code %0d decides high", name, code + 6'd1));
        end
    endtask

    // The timing outputs against the datasheet's table, sampled a quarter clk after each edge.
    task automatic check_frame(input string name, input int bits);
        int cycle;
        bit right;

        for (int count = 0; count < bits * BIT_CYCLES; count++) begin
            cycle = count % BIT_CYCLES;
            #(CLK_PERIOD / 4);
            right = lo == (cycle % 2 == 0) && en == (cycle != 18) && int_rst == (cycle == 19)
                    && cmp_clk == (cycle == 19);
            #(CLK_PERIOD / 2);
            right &= cmp_clk == (cycle == 18);
            check(right, $sformatf("%s: lo, en, int_rst and cmp_clk in cycle %0d", name, cycle));
            #(CLK_PERIOD / 4);
        end
    endtask

    // A receiver samples bit_out and bit_valid on the rising edges; each bit is read on the edge
    // that starts the next one.
    task automatic check_bits(input string name);
        int pulses = 0;

        for (int bit_index = 0; bit_index < PATTERN_BITS; bit_index++) begin
            repeat (BIT_CYCLES - 1) begin
                @(posedge clk);
                pulses += bit_valid;
            end
            @(posedge clk);
            pulses += bit_valid;
            check(bit_valid && bit_out === PATTERN[PATTERN_BITS - 1 - bit_index],
                  $sformatf("%s: bit %0d of the pattern", name, bit_index));
        end
        check(pulses == PATTERN_BITS, $sformatf("%s: %0d bit_valid pulses for %0d bits", name, pulses, PATTERN_BITS));
    endtask

    // Sends a misframed bit up to a true boundary with sync launched two edges before it, then the
    // pattern, and checks the outputs from that boundary on.
    task automatic frame_and_receive(input string name, input logic misframed);
        wait_frame_cycle(0);
        rf_level = SIGNAL_RMS;
        data = misframed;

        wait_frame_cycle(BIT_CYCLES - 2);
        #0.2 sync = 1'b1;
        @(posedge clk);
        #0.2 sync = 1'b0;
        @(posedge clk);

        fork
            for (int bit_index = 0; bit_index < PATTERN_BITS; bit_index++) begin
                data = PATTERN[PATTERN_BITS - 1 - bit_index];
                #(BIT_PERIOD);
            end
            check_frame(name, PATTERN_BITS);
            check_bits(name);
        join
        rf_level = 0.0;
        data = 1'b0;
    endtask

    function automatic int step_votes(input int step);
        return dut.VOTES[4 * step +: 4];
    endfunction

    // The vote at which a step's majority is first decided, or 0 where the plan leaves a vote to
    // the model.
    function automatic int decided_at(input int step);
        int high = 0;
        int low = 0;

        for (int vote = 0; vote < step_votes(step); vote++) begin
            if (vote_plan[step][vote] == 0) return 0;
            if (vote_plan[step][vote] > 0) high++;
            else low++;
            if (2 * high > step_votes(step) || 2 * low > step_votes(step)) return vote + 1;
        end
        return 0;
    endfunction

    // the code of a majority over every vote of each step, where every vote is forced
    function automatic logic [5:0] full_count_code();
        logic [5:0] code;
        int high;

        for (int step = 0; step < 6; step++) begin
            high = 0;
            for (int vote = 0; vote < step_votes(step); vote++) high += (vote_plan[step][vote] > 0);
            code[step] = !(2 * high > step_votes(step));
        end
        return code;
    endfunction

    task automatic clear_plan();
        for (int step = 0; step < 6; step++)
            for (int vote = 0; vote < MOST_VOTES; vote++) vote_plan[step][vote] = 0;
    endtask

    // One vote of each step is pushed high and one low, at positions that move from step to step,
    // so only a majority of the votes gives the unpushed answer.
    task automatic plan_pushed_votes();
        clear_plan();
        for (int step = 0; step < 6; step++) begin
            vote_plan[step][step % 3] = 1;
            vote_plan[step][(step + 1) % 3] = -1;
        end
    endtask

    // Every vote is forced, right for a drawn target code with a chance of being wrong; a high
    // decision clears the step's bit.
    task automatic plan_noisy_votes(input int wrong_per_mille);
        logic [5:0] target;
        int right;

        clear_plan();
        target = 6'($dist_uniform(noise_seed, 0, 63));
        for (int step = 0; step < 6; step++) begin
            right = target[step] ? -1 : 1;
            for (int vote = 0; vote < step_votes(step); vote++)
                vote_plan[step][vote] = $dist_uniform(noise_seed, 0, 999) < wrong_per_mille ? -right : right;
        end
    endtask

    // votes that alternate until the last, so every step takes its whole count, even steps
    // deciding high and odd steps low
    task automatic plan_split_votes();
        clear_plan();
        for (int step = 0; step < 6; step++)
            for (int vote = 0; vote < step_votes(step); vote++)
                vote_plan[step][vote] = (vote + step) % 2 ? -1 : 1;
    endtask

    // Pushes the planned votes from the start of each hold cycle to the release of the comparator,
    // and follows the logic from step to step: a step has ended once trim or half has moved.
    task automatic feed_votes(input string name);
        logic [5:0] code_before;
        logic       half_before;
        bit         ended;
        int         used;

        @(posedge rst_n);
        repeat (dut.WAIT_BITS) @(negedge cmp_clk);
        for (int step = 5; step >= 0; step--) begin
            ended = 1'b0;
            used = 0;
            while (!ended && used < step_votes(step)) begin
                @(negedge en);
                vote_push = vote_plan[step][used] * PUSH_V;
                code_before = trim;
                half_before = half;
                @(negedge cmp_clk);
                vote_push = 0.0;
                #1;
                used++;
                ended = trim !== code_before || half !== half_before;
            end
            check(ended, $sformatf("%s: step %0d ends within its %0d votes", name, step, step_votes(step)));
            if (decided_at(step) != 0)
                check(used == decided_at(step),
                      $sformatf("%s: step %0d ends after %0d votes, its majority after %0d", name, step, used,
                                decided_at(step)));
        end
    endtask

    task automatic forced_calibration(input string name, input int release_cycle);
        fork
            calibrate(name, 0.0, release_cycle);
            feed_votes(name);
        join
        check(trim === full_count_code(),
              $sformatf("%s: code %0d, the full count gives %0d", name, trim, full_count_code()));
    endtask

    initial begin
        // calibration from offsets of either sign, and beyond the trim range
        calibrate("offset +0.60", 0.60, 3);
        check_code("offset +0.60");
        calibrate("offset +0.45", 0.45, 11);
        check_code("offset +0.45");
        calibrate("offset +0.21", 0.21, 0);
        check_code("offset +0.21");
        calibrate("offset +0.05", 0.05, 18);
        check_code("offset +0.05");

        // sync sampled in the logic's cycle 17, after a misframed 0
        frame_and_receive("misframed 0", 1'b0);

        calibrate("offset -0.02", -0.02, 16);
        check_code("offset -0.02");

        // sync sampled in the logic's cycle 19, one cycle after its own boundary, after a misframed 1
        frame_and_receive("misframed 1", 1'b1);

        calibrate("offset -0.13", -0.13, 7);
        check_code("offset -0.13");

        // frame off by half a bit with the LO in phase
        frame_and_receive("half a bit off", 1'b1);

        calibrate("offset -0.30", -0.30, 17);
        check_code("offset -0.30");

        // sync on a frame that is already right, sampled in the logic's cycle 18
        frame_and_receive("frame already right", 1'b0);

        calibrate("offset -0.46", -0.46, 14);
        check_code("offset -0.46");
        calibrate("offset -0.60", -0.60, 9);
        check_code("offset -0.60");

        // majority of votes
        plan_pushed_votes();
        fork
            calibrate("pushed votes", 0.12, 2);
            feed_votes("pushed votes");
        join
        check_code("pushed votes");

        // every vote agreeing, and every step split until its last vote
        plan_noisy_votes(0);
        forced_calibration("agreeing votes", 5);
        plan_split_votes();
        forced_calibration("split votes", 12);

        // noisy votes from a fixed seed, the logic's code against the full count
        for (int calibration = 0; calibration < NOISY_CALIBRATIONS; calibration++) begin
            plan_noisy_votes(WRONG_PER_MILLE);
            forced_calibration($sformatf("noisy votes %0d", calibration),
                               $dist_uniform(noise_seed, 0, BIT_CYCLES - 1));
        end

        // reset in the middle of the search, then a search from another offset
        begin
            real released;

            rst_n = 1'b0;
            offset = 0.33;
            repeat (3) @(posedge clk);
            #(0.3 * CLK_PERIOD) rst_n = 1'b1;
            repeat (10 * BIT_CYCLES + 7) @(posedge clk);
            check(trim != 6'b100000, "reset in the search: the search has moved before reset");
            #(0.37 * CLK_PERIOD) rst_n = 1'b0;
            #1;
            check(trim == 6'b100000 && half && cal && !cal_done && !bit_valid && en && !lo && int_rst && !cmp_clk,
                  "reset in the search: outputs at their reset values while reset is held");
            offset = -0.24;
            repeat (4) @(posedge clk);
            #(0.3 * CLK_PERIOD) rst_n = 1'b1;
            released = $realtime;
            wait_cal_done("reset in the search", released);
            check_code("reset in the search");
        end

        $display("shortest_cal_bits = %0.3f", shortest_bits);
        $display("longest_cal_bits = %0.3f", longest_bits);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
