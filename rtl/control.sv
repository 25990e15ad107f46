module control #(
    parameter int WAIT_BITS = 2,
    // most votes of each search step, four bits a step, the step that decides trim[0] lowest
    parameter logic [23:0] VOTES = 24'h333335
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sync,
    input  logic       decision,
    output logic       lo,
    output logic       en,
    output logic       int_rst,
    output logic       cmp_clk,
    output logic       cal,
    output logic [5:0] trim,
    output logic       half,
    output logic       bit_out,
    output logic       bit_valid,
    output logic       cal_done
);

    localparam logic [4:0] LAST_CYCLE = 5'd19;
    localparam logic [4:0] STROBE_CYCLE = 5'd18;

    typedef enum logic [1:0] {WAIT, SEARCH, FINISH} state_t;

    function automatic int most_votes();
        int most = 1;
        for (int step = 0; step < 6; step++)
            if (int'(VOTES[4 * step +: 4]) > most) most = int'(VOTES[4 * step +: 4]);
        return most;
    endfunction

    // counters are as wide as the parameters need, so no count wraps
    localparam int VOTE_WIDTH = $clog2(most_votes() + 1);
    localparam int WAIT_WIDTH = $clog2(WAIT_BITS + 1);

    // parameter checks
    if (WAIT_BITS < 1) begin : wait_check
        $error("WAIT_BITS must allow at least one bit period before the search");
    end
    for (genvar step = 0; step < 6; step++) begin : vote_check
        if (VOTES[4 * step] == 1'b0) begin : odd
            $error("each search step needs an odd count of votes");
        end
    end

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // bit timing
    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic       bit_end;
    logic       boundary;
    logic       decided;

    // sync is sampled one clk before the bit boundary and loads the reset cycle, so the
    // integrator is always cleared before cycle 0 whatever the free-running frame held
    always_comb begin
        if (sync)                     next_cycle = LAST_CYCLE;
        else if (cycle == LAST_CYCLE) next_cycle = '0;
        else                          next_cycle = cycle + 5'd1;
    end

    assign bit_end  = (cycle == STROBE_CYCLE) && !sync;
    assign boundary = (next_cycle == 0);

    // The mixer stays closed through the reset cycle and while reset is held: the integrator is
    // shorted then, and the closed mixer is the only return for the trim DAC's common-mode current.
    // decided marks a reset cycle that follows a strobe, and a bit that ends at a sync is dropped.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle   <= LAST_CYCLE;
            lo      <= 1'b0;
            en      <= 1'b1;
            int_rst <= 1'b1;
            decided <= 1'b0;
        end else begin
            cycle   <= next_cycle;
            lo      <= !next_cycle[0];
            en      <= (next_cycle != STROBE_CYCLE);
            int_rst <= (next_cycle == LAST_CYCLE);
            decided <= bit_end;
        end

    // The comparator strobes half a clk into the hold cycle, once the mixer's opening kick has
    // settled, and is released half a clk into the reset cycle.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) cmp_clk <= 1'b0;
        else          cmp_clk <= (cycle == STROBE_CYCLE);

    // The decision is read on the falling edge that releases the comparator, a whole clk after
    // the strobe, which leaves a slow decision near the trip point time to resolve. The SR latch
    // behind the comparator holds the decision through its reset. Trim and half change on the same
    // edge, inside the reset cycle, so that no integration starts on a moving trim current.
    state_t                state;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [2:0]            step;
    logic [VOTE_WIDTH-1:0] vote_count;
    logic [VOTE_WIDTH-1:0] high_votes;
    logic [VOTE_WIDTH-1:0] high_total;
    logic [VOTE_WIDTH-1:0] low_total;
    logic [3:0]            step_votes;
    logic                  majority_high;
    logic                  majority_low;

    // a step ends as soon as either side holds a majority of its votes
    assign high_total    = high_votes + VOTE_WIDTH'(decision);
    assign low_total     = vote_count + VOTE_WIDTH'(1) - high_total;
    assign step_votes    = VOTES[4 * step +: 4];
    assign majority_high = (2 * int'(high_total) > int'(step_votes));
    assign majority_low  = (2 * int'(low_total) > int'(step_votes));

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= WAIT;
            wait_count <= '0;
            step       <= 3'd5;
            vote_count <= '0;
            high_votes <= '0;
            trim       <= 6'b100000;
            half       <= 1'b1;
        end else if (decided) begin
            case (state)
                WAIT: begin
                    wait_count <= wait_count + 1'b1;
                    if (int'(wait_count) == WAIT_BITS - 1) state <= SEARCH;
                end

                SEARCH:
                    if (majority_high || majority_low) begin
                        vote_count <= '0;
                        high_votes <= '0;
                        if (majority_high) trim[step] <= 1'b0;
                        if (step == 0) begin
                            half  <= 1'b0;
                            state <= FINISH;
                        end else begin
                            trim[step - 3'd1] <= 1'b1;
                            step <= step - 3'd1;
                        end
                    end else begin
                        vote_count <= vote_count + 1'b1;
                        high_votes <= high_total;
                    end

                default: ;
            endcase
        end

    // cal falls and cal_done rises on the bit boundary after the last search step
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cal      <= 1'b1;
            cal_done <= 1'b0;
        end else if (state == FINISH && boundary) begin
            cal      <= 1'b0;
            cal_done <= 1'b1;
        end

    // Decided bits leave on the same falling edge, so bit_valid is high across the rising edge
    // that starts the next bit.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            bit_out   <= 1'b0;
            bit_valid <= 1'b0;
        end else begin
            bit_valid <= decided && cal_done;
            if (decided && cal_done) bit_out <= decision;
        end

endmodule
