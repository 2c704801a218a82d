// Baud-rate Mueller-Muller phase detector and second-order loop filter. Each clk160 cycle we sum the
// votes of one word's even samples, take off the host's vote bias, add a proportional step to the
// frequency word and move the phase accumulator against the result, no more than three PI codes a
// cycle. The accumulator has 12 fractional bits and its integer part is the PI code. The same pass
// counts the error slicer's decisions above and below dlev on samples whose data decision is 1, for
// the threshold loop.
module cdr (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [63:0]        word,
    input  logic [31:0]        word_err,
    input  logic               run,
    input  logic               clear,
    input  logic [3:0]         proportional_shift,
    input  logic [3:0]         integral_shift,
    input  logic signed [7:0]  vote_bias,
    input  logic               hold_code,
    input  logic [6:0]         held_code,
    output logic [6:0]         pi_code,
    output logic signed [19:0] frequency,
    output logic signed [9:0]  loop_error,
    output logic [5:0]         vote_count,
    output logic signed [6:0]  level_error
);

`include "bit_order.svh"

    localparam int FRACTION = 12;
    // frequency word in 2^-16 LSB a cycle, limited to the largest slew
    localparam int FREQUENCY_FRACTION = 16;
    localparam int MAX_STEP = 3 << FRACTION;
    localparam int MAX_FREQUENCY = 3 << FREQUENCY_FRACTION;
    // Slipping across the UI, the vote averages a few votes a cycle away from zero and can pull the
    // frequency word out to its limit, where it stays. A word beyond 2 codes a cycle (490 ppm) for
    // this many cycles in a row is cleared, so acquisition starts again.
    localparam int RUNAWAY_FREQUENCY = 2 << FREQUENCY_FRACTION;
    localparam int RUNAWAY_CYCLES = 256;

    logic [1:0]  carried_bits;
    logic        carried_err;
    logic [65:0] stream;
    logic [31:0] late_flags, early_flags, above_flags, below_flags;
    logic [5:0]  early_votes, late_votes, above, below;
    logic signed [6:0]  vote_sum;
    logic [7 + FRACTION - 1:0] phase;
    logic signed [27:0] proportional, step, limited_step;
    logic signed [27:0] frequency_sum;
    logic [8:0]  runaway_count;
    logic        runaway;

    // The last even sample of a word waits a cycle for the bit after it, and every other sample
    // is judged in the cycle its word arrives, which keeps a cycle out of the loop's latency.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            carried_bits <= '0;
            carried_err <= 1'b0;
        end else begin
            carried_bits <= word[63:62];
            carried_err <= word_err[31];
        end
    end

    assign stream = {word, carried_bits};

    // votes and level decisions, paired through the order table
    always_comb begin
        int position, start;
        logic earlier, current, later, high;
        for (int index = 0; index < 32; index++) begin
            position = 16 * (index / 8) + ERROR_PAIR_POSITION[index % 8];
            start = position == 63 ? 0 : position + 1;
            earlier = stream[start];
            current = stream[start + 1];
            later = stream[start + 2];
            high = position == 63 ? carried_err : word_err[index];
            above_flags[index] = current && high;
            below_flags[index] = current && !high;
            // (0, 1) votes sign(e) and (1, 0) votes -sign(e); a positive vote is a late sample
            late_flags[index] = current && (earlier != later) && (high == later);
            early_flags[index] = current && (earlier != later) && (high != later);
        end
    end

    assign late_votes = 6'($countones(late_flags));
    assign early_votes = 6'($countones(early_flags));
    assign above = 6'($countones(above_flags));
    assign below = 6'($countones(below_flags));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vote_sum <= '0;
            vote_count <= '0;
            level_error <= '0;
        end else begin
            vote_sum <= $signed({1'b0, late_votes}) - $signed({1'b0, early_votes});
            vote_count <= late_votes + early_votes;
            level_error <= $signed({1'b0, above}) - $signed({1'b0, below});
        end
    end

    // loop filter, on the vote sum less the bias in eighths of a vote
    assign loop_error = (10'(vote_sum) <<< 3) - 10'(vote_bias);
    assign proportional = (28'(loop_error) <<< proportional_shift) >>> 3;
    assign step = proportional + (28'(frequency) >>> (FREQUENCY_FRACTION - FRACTION));
    assign limited_step = step > MAX_STEP ? 28'(MAX_STEP) : step < -MAX_STEP ? -28'(MAX_STEP) : step;
    assign frequency_sum = 28'(frequency) + ((28'(loop_error) <<< integral_shift) >>> 3);

    // runaway frequency word
    assign runaway = runaway_count == 9'(RUNAWAY_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            runaway_count <= '0;
        else if (clear || runaway || !run || (frequency <= RUNAWAY_FREQUENCY && frequency >= -RUNAWAY_FREQUENCY))
            runaway_count <= '0;
        else
            runaway_count <= runaway_count + 9'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frequency <= '0;
            phase <= '0;
        end else begin
            if (clear || runaway)
                frequency <= '0;
            else if (run && !hold_code)
                frequency <= frequency_sum > MAX_FREQUENCY ? 20'(MAX_FREQUENCY)
                           : frequency_sum < -MAX_FREQUENCY ? -20'(MAX_FREQUENCY) : 20'(frequency_sum);

            // the host's code is loaded into the accumulator, so releasing it moves nothing
            if (hold_code)
                phase <= {held_code, FRACTION'(0)};
            else if (run)
                phase <= phase - (7 + FRACTION)'(limited_step);
        end
    end

    assign pi_code = phase[7 + FRACTION - 1:FRACTION];

endmodule
