// Bring-up sequencer on clk160. After the input settling wait we trim the three slicers together by
// successive approximation with cal_en high, run the error threshold loop for a fixed number of
// cycles with the phase frozen, then let the CDR lock while the threshold keeps adapting. A 1024-cycle
// window with a steady frequency word, a biased vote sum near zero, enough votes and a usable threshold
// hands the CDR over to its tracking gains, and the next such window raises ready. Every step is
// bounded in cycles, and a failure parks here with its cause.
module sequencer (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               restart,
    input  logic [15:0]        settle,
    input  logic [15:0]        timeout,
    input  logic [63:0]        word,
    input  logic [31:0]        word_err,
    input  logic signed [9:0]  loop_error,
    input  logic [5:0]         vote_count,
    input  logic signed [6:0]  level_error,
    input  logic signed [19:0] frequency,
    output logic [2:0]         state,
    output logic               ready,
    output logic [2:0]         cause,
    output logic [2:0]         trim_failed,
    output logic               cal_en,
    output logic               cdr_run,
    output logic               cdr_clear,
    output logic               tracking,
    output logic [5:0]         trim_even,
    output logic [5:0]         trim_odd,
    output logic [5:0]         trim_err,
    output logic [5:0]         dlev
);

`include "bit_order.svh"

    localparam logic [2:0] IDLE = 3'd0, SETTLING = 3'd1, TRIM = 3'd2, THRESHOLD = 3'd3,
                           LOCK = 3'd4, READY = 3'd5, FAILED = 3'd6;
    localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_TRIM_RANGE = 3'd1, CAUSE_THRESHOLD_RANGE = 3'd2,
                           CAUSE_NO_SIGNAL = 3'd3, CAUSE_LOCK_TIMEOUT = 3'd4;

    // cycles from a code change until its samples have passed the demux and the vote pipeline
    localparam int SETTLE_CYCLES = 8;
    localparam int TRIM_COUNT_CYCLES = 8;          // 256 samples of each slicer
    localparam int THRESHOLD_CYCLES = 512;
    localparam int WINDOW_CYCLES = 1024;
    localparam int LEVEL_FRACTION = 4;
    localparam int LEVEL_START = 32;
    localparam int MIN_LEVEL = 6;
    localparam int FREQUENCY_WINDOW = 16384;       // 0.25 LSB a cycle
    localparam int VOTE_SUM_LIMIT = 256 << 3;       // 256 votes, in eighths
    localparam int MIN_VOTES = 2 * WINDOW_CYCLES;

    // even and odd positions of a 64-bit word, from the order table
    function automatic logic [63:0] even_mask();
        logic [63:0] mask = '0;
        for (int index = 0; index < 32; index++)
            mask[16 * (index / 8) + ERROR_PAIR_POSITION[index % 8]] = 1'b1;
        return mask;
    endfunction

    localparam logic [63:0] EVEN_POSITIONS = even_mask();

    logic [23:0] wait_count;
    logic [15:0] step_count;
    logic [2:0]  bit_index;
    logic [5:0]  trial_bit;
    logic [5:0]  ones_even, ones_odd, ones_err;
    logic [8:0]  sum_even, sum_odd, sum_err;
    logic [5:0]  even_result, odd_result, err_result;
    logic [2:0]  at_range_end;
    logic        decided;
    logic        level_run;
    logic [5 + LEVEL_FRACTION:0] level;
    logic signed [LEVEL_FRACTION + 7:0] level_next;
    logic [15:0] window_count;
    logic [17:0] window_votes;
    logic signed [20:0] window_sum;
    logic signed [19:0] window_frequency;
    logic        window_steady;
    logic signed [20:0] drift;
    logic [23:0] lock_cycles;
    logic [29:0] lock_votes;
    logic [19:0] threshold_votes;
    logic        window_done, window_good;

    // samples that read 1 in this word
    assign ones_even = 6'($countones(word & EVEN_POSITIONS));
    assign ones_odd = 6'($countones(word & ~EVEN_POSITIONS));
    assign ones_err = 6'($countones(word_err));

    // trim decision: a higher trim code raises the slicer's threshold, so with no input a majority
    // of ones means the threshold is still below zero and the trial bit stays; otherwise it clears
    assign trial_bit = 6'd1 << bit_index;
    assign decided = step_count == 16'(SETTLE_CYCLES + TRIM_COUNT_CYCLES);
    assign even_result = sum_even > 9'd128 ? trim_even : trim_even & ~trial_bit;
    assign odd_result = sum_odd > 9'd128 ? trim_odd : trim_odd & ~trial_bit;
    assign err_result = sum_err > 9'd128 ? trim_err : trim_err & ~trial_bit;
    assign at_range_end = {err_result == 6'd0 || err_result == 6'd63,
                           odd_result == 6'd0 || odd_result == 6'd63,
                           even_result == 6'd0 || even_result == 6'd63};

    // sign-LMS on the threshold, held inside the DAC's range
    assign level_next = $signed({2'b0, level}) + (LEVEL_FRACTION + 8)'(level_error);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            level <= '0;
        else if (state == SETTLING)
            level <= '0;
        else if (state == TRIM)
            level <= (6 + LEVEL_FRACTION)'(LEVEL_START << LEVEL_FRACTION);
        else if (level_run)
            level <= level_next < 0 ? '0
                   : level_next > (64 << LEVEL_FRACTION) - 1 ? (6 + LEVEL_FRACTION)'((64 << LEVEL_FRACTION) - 1)
                   : (6 + LEVEL_FRACTION)'(level_next);
    end

    // the error slicer is trimmed at a threshold of zero
    assign dlev = state == TRIM ? 6'd0 : level[5 + LEVEL_FRACTION:LEVEL_FRACTION];

    // lock window
    assign drift = 21'(frequency) - 21'(window_frequency);
    assign window_done = window_count == 16'(WINDOW_CYCLES - 1);
    assign window_good = window_steady && drift <= FREQUENCY_WINDOW && drift >= -FREQUENCY_WINDOW
                         && window_sum + 21'(loop_error) <= VOTE_SUM_LIMIT
                         && window_sum + 21'(loop_error) >= -VOTE_SUM_LIMIT
                         && window_votes + 18'(vote_count) >= MIN_VOTES
                         && dlev >= MIN_LEVEL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cause <= CAUSE_NONE;
            trim_failed <= '0;
            wait_count <= '0;
            step_count <= '0;
            bit_index <= '0;
            sum_even <= '0;
            sum_odd <= '0;
            sum_err <= '0;
            trim_even <= 6'd32;
            trim_odd <= 6'd32;
            trim_err <= 6'd32;
            level_run <= 1'b0;
            cdr_run <= 1'b0;
            cdr_clear <= 1'b0;
            tracking <= 1'b0;
            window_count <= '0;
            window_votes <= '0;
            window_sum <= '0;
            window_frequency <= '0;
            window_steady <= 1'b0;
            lock_cycles <= '0;
            lock_votes <= '0;
            threshold_votes <= '0;
        end else begin
            cdr_clear <= 1'b0;

            if (!enable) begin
                state <= IDLE;
                level_run <= 1'b0;
                cdr_run <= 1'b0;
            end else if (restart || state == IDLE) begin
                state <= SETTLING;
                tracking <= 1'b0;
                cause <= CAUSE_NONE;
                trim_failed <= '0;
                wait_count <= '0;
                level_run <= 1'b0;
                cdr_run <= 1'b0;
            end else begin
                case (state)
                    // input settling wait
                    SETTLING: begin
                        wait_count <= wait_count + 24'd1;
                        if (wait_count >= {settle, 8'd0}) begin
                            state <= TRIM;
                            bit_index <= 3'd5;
                            step_count <= '0;
                            trim_even <= 6'd32;
                            trim_odd <= 6'd32;
                            trim_err <= 6'd32;
                            sum_even <= '0;
                            sum_odd <= '0;
                            sum_err <= '0;
                        end
                    end

                    // successive approximation, the three slicers together
                    TRIM: begin
                        step_count <= step_count + 16'd1;
                        if (step_count >= 16'(SETTLE_CYCLES)) begin
                            sum_even <= sum_even + 9'(ones_even);
                            sum_odd <= sum_odd + 9'(ones_odd);
                            sum_err <= sum_err + 9'(ones_err);
                        end
                        if (decided) begin
                            sum_even <= '0;
                            sum_odd <= '0;
                            sum_err <= '0;
                            step_count <= '0;
                            if (bit_index == 3'd0) begin
                                trim_even <= even_result;
                                trim_odd <= odd_result;
                                trim_err <= err_result;
                                trim_failed <= at_range_end;
                                if (|at_range_end) begin
                                    state <= FAILED;
                                    cause <= CAUSE_TRIM_RANGE;
                                end else begin
                                    state <= THRESHOLD;
                                    threshold_votes <= '0;
                                end
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                trim_even <= even_result | (trial_bit >> 1);
                                trim_odd <= odd_result | (trial_bit >> 1);
                                trim_err <= err_result | (trial_bit >> 1);
                            end
                        end
                    end

                    // threshold search with the phase frozen
                    THRESHOLD: begin
                        step_count <= step_count + 16'd1;
                        if (step_count == 16'(SETTLE_CYCLES))
                            level_run <= 1'b1;
                        if (level_run)
                            threshold_votes <= threshold_votes + 20'(vote_count);
                        if (step_count == 16'(SETTLE_CYCLES + THRESHOLD_CYCLES)) begin
                            // a line without transitions goes on to the lock step, which names it
                            if ((dlev == 6'd0 || dlev == 6'd63) && threshold_votes >= 20'(2 * THRESHOLD_CYCLES)) begin
                                state <= FAILED;
                                cause <= CAUSE_THRESHOLD_RANGE;
                                level_run <= 1'b0;
                            end else begin
                                state <= LOCK;
                                cdr_run <= 1'b1;
                                cdr_clear <= 1'b1;
                                lock_cycles <= '0;
                                lock_votes <= '0;
                                window_count <= '0;
                                window_votes <= '0;
                                window_sum <= '0;
                                window_frequency <= '0;
                                window_steady <= 1'b1;
                            end
                        end
                    end

                    // lock, judged a window at a time
                    LOCK: begin
                        lock_cycles <= lock_cycles + 24'd1;
                        lock_votes <= lock_votes + 30'(vote_count);
                        window_count <= window_count + 16'd1;
                        window_votes <= window_votes + 18'(vote_count);
                        window_sum <= window_sum + 21'(loop_error);
                        if (drift > FREQUENCY_WINDOW || drift < -FREQUENCY_WINDOW)
                            window_steady <= 1'b0;
                        if (window_done) begin
                            window_count <= '0;
                            window_votes <= '0;
                            window_sum <= '0;
                            window_frequency <= frequency;
                            window_steady <= 1'b1;
                        end
                        // the first good window hands over to the tracking gains, the next one is ready
                        if (window_done && window_good) begin
                            if (tracking)
                                state <= READY;
                            tracking <= 1'b1;
                        end else if (lock_cycles >= {timeout, 8'd0}) begin
                            state <= FAILED;
                            cdr_run <= 1'b0;
                            level_run <= 1'b0;
                            if (lock_votes < 30'({lock_cycles, 1'b0}) || dlev < 6'(MIN_LEVEL))
                                cause <= CAUSE_NO_SIGNAL;
                            else
                                cause <= CAUSE_LOCK_TIMEOUT;
                        end
                    end

                    READY, FAILED: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign ready = state == READY;
    assign cal_en = state == TRIM;

endmodule
