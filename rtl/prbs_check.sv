// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker over the 64-bit word in time order. Each bit is
// predicted from the seven received before it, so no word alignment or seed is needed, and one
// flipped bit on the line counts three times. The count saturates.
module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [63:0] word,
    output logic [15:0] errors
);

    logic [6:0]  history;
    logic [70:0] stream;
    logic [63:0] mismatch;
    logic [6:0]  mismatch_count;
    logic [16:0] total;

    assign stream = {word, history};

    always_comb begin
        for (int position = 0; position < 64; position++)
            mismatch[position] = word[position] ^ stream[position] ^ stream[position + 1];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            mismatch_count <= '0;
        end else begin
            history <= word[63:57];
            mismatch_count <= 7'($countones(mismatch));
        end
    end

    assign total = {1'b0, errors} + 17'(mismatch_count);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            errors <= '0;
        else if (clear)
            errors <= '0;
        else
            errors <= total[16] ? 16'hffff : total[15:0];
    end

endmodule
