// Two 1:2 stages that widen the lane's 16 data and 8 error bits at 640 MHz to 64 and 32 bits at
// 160 MHz. Each input word is put in time order as it is captured, so word[0] is the earliest bit.
// We load every register that a slower clock reads on the clk640 edge before that clock rises and
// hold it across the rising edge, so no capture ever lands on the edge where its source changes.
// word_err[8 * w + k] belongs to word[16 * w + ERROR_PAIR_POSITION[k]].
module demux (
    input  logic        clk640,
    input  logic        clk320,
    input  logic        clk160,
    input  logic        rst_n,
    input  logic        clk320_falls,
    input  logic [15:0] data_in,
    input  logic [7:0]  err_in,
    output logic [63:0] word,
    output logic [31:0] word_err
);

`include "bit_order.svh"

    logic [15:0] ordered;
    logic [15:0] early_data;
    logic [7:0]  early_err;
    logic [31:0] pair_data;
    logic [15:0] pair_err;
    logic [31:0] held_data;
    logic [15:0] held_err;
    logic [63:0] quad_data;
    logic [31:0] quad_err;
    logic        second_half;

    // time order
    always_comb begin
        for (int position = 0; position < 16; position++)
            ordered[position] = data_in[DATA_POSITION_SOURCE[position]];
    end

    // first stage, 640 to 320 MHz
    always_ff @(posedge clk640 or negedge rst_n) begin
        if (!rst_n) begin
            early_data <= '0;
            early_err <= '0;
            pair_data <= '0;
            pair_err <= '0;
        end else begin
            early_data <= ordered;
            early_err <= err_in;
            if (clk320_falls) begin
                pair_data <= {ordered, early_data};
                pair_err <= {err_in, early_err};
            end
        end
    end

    // second stage, 320 to 160 MHz
    always_ff @(posedge clk320 or negedge rst_n) begin
        if (!rst_n) begin
            held_data <= '0;
            held_err <= '0;
            quad_data <= '0;
            quad_err <= '0;
            second_half <= 1'b0;
        end else begin
            held_data <= pair_data;
            held_err <= pair_err;
            second_half <= !second_half;
            if (!second_half) begin
                quad_data <= {pair_data, held_data};
                quad_err <= {pair_err, held_err};
            end
        end
    end

    // output word
    always_ff @(posedge clk160 or negedge rst_n) begin
        if (!rst_n) begin
            word <= '0;
            word_err <= '0;
        end else begin
            word <= quad_data;
            word_err <= quad_err;
        end
    end

endmodule
