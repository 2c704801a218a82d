// Lane logic: clocks and reset, the RTL demux, the CDR, the bring-up sequencer, the PRBS checker and
// the register block. clk640 comes from the lane's CMOS divider, and clk320 and clk160 are divided
// from it here by one counter, so every clock edge of the three domains is a clk640 rising edge.
// clk160 also leaves the block for the host and the PI, which retimes pi_code on its falling edge.
module nyanza_logic (
    input  logic        clk640,
    input  logic        rst_n,
    input  logic [15:0] data_in,
    input  logic [7:0]  err_in,
    output logic [63:0] word,
    output logic [31:0] word_err,
    output logic        clk160,
    output logic [6:0]  pi_code,
    output logic [5:0]  trim_even,
    output logic [5:0]  trim_odd,
    output logic [5:0]  trim_err,
    output logic [5:0]  dlev,
    output logic        cal_en,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_rdata
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] divider;
    logic       clk320;

    logic        enable, restart, prbs_clear;
    logic        override_pi, override_trim_even, override_trim_odd, override_trim_err, override_dlev;
    logic [15:0] settle, timeout;
    logic [3:0]  proportional_shift, integral_shift, tracking_proportional_shift, tracking_integral_shift;
    logic [3:0]  loop_proportional_shift, loop_integral_shift;
    logic signed [7:0] vote_bias;
    logic [6:0]  host_pi_code;
    logic [5:0]  host_trim_even, host_trim_odd, host_trim_err, host_dlev;

    logic [2:0]  state, cause, trim_failed;
    logic        ready, sequencer_cal_en, cdr_run, cdr_clear, tracking;
    logic [5:0]  sequencer_trim_even, sequencer_trim_odd, sequencer_trim_err, sequencer_dlev;

    logic signed [19:0] frequency;
    logic signed [6:0]  level_error;
    logic signed [9:0]  loop_error;
    logic [5:0]         vote_count;
    logic [15:0]        prbs_errors;

    // reset, asserted at once and released on clk640
    always_ff @(posedge clk640 or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // clock division
    always_ff @(posedge clk640 or negedge reset_n) begin
        if (!reset_n)
            divider <= '0;
        else
            divider <= divider + 2'd1;
    end

    assign clk320 = divider[0];
    assign clk160 = divider[1];

    demux demux (
        .clk640,
        .clk320,
        .clk160,
        .rst_n(reset_n),
        .clk320_falls(divider[0]),
        .data_in,
        .err_in,
        .word,
        .word_err
    );

    // acquisition gains until the first good lock window, then the lower tracking gains
    assign loop_proportional_shift = tracking ? tracking_proportional_shift : proportional_shift;
    assign loop_integral_shift = tracking ? tracking_integral_shift : integral_shift;

    cdr cdr (
        .clk(clk160),
        .rst_n(reset_n),
        .word,
        .word_err,
        .run(cdr_run),
        .clear(cdr_clear),
        .proportional_shift(loop_proportional_shift),
        .integral_shift(loop_integral_shift),
        .vote_bias,
        .hold_code(override_pi),
        .held_code(host_pi_code),
        .pi_code,
        .frequency,
        .loop_error,
        .vote_count,
        .level_error
    );

    sequencer sequencer (
        .clk(clk160),
        .rst_n(reset_n),
        .enable,
        .restart,
        .settle,
        .timeout,
        .word,
        .word_err,
        .loop_error,
        .vote_count,
        .level_error,
        .frequency,
        .state,
        .ready,
        .cause,
        .trim_failed,
        .cal_en(sequencer_cal_en),
        .cdr_run,
        .cdr_clear,
        .tracking,
        .trim_even(sequencer_trim_even),
        .trim_odd(sequencer_trim_odd),
        .trim_err(sequencer_trim_err),
        .dlev(sequencer_dlev)
    );

    prbs_check prbs_check (
        .clk(clk160),
        .rst_n(reset_n),
        .clear(prbs_clear),
        .word,
        .errors(prbs_errors)
    );

    regs regs (
        .clk(clk160),
        .rst_n(reset_n),
        .reg_addr,
        .reg_wdata,
        .reg_write,
        .reg_read,
        .reg_rdata,
        .enable,
        .restart,
        .prbs_clear,
        .override_pi,
        .override_trim_even,
        .override_trim_odd,
        .override_trim_err,
        .override_dlev,
        .settle,
        .timeout,
        .proportional_shift,
        .integral_shift,
        .tracking_proportional_shift,
        .tracking_integral_shift,
        .vote_bias,
        .host_pi_code,
        .host_trim_even,
        .host_trim_odd,
        .host_trim_err,
        .host_dlev,
        .state,
        .ready,
        .cause,
        .trim_failed,
        .pi_code,
        .trim_even,
        .trim_odd,
        .trim_err,
        .dlev,
        .frequency,
        .prbs_errors
    );

    // analog controls, each from a flop
    always_ff @(posedge clk160 or negedge reset_n) begin
        if (!reset_n) begin
            trim_even <= 6'd32;
            trim_odd <= 6'd32;
            trim_err <= 6'd32;
            dlev <= '0;
            cal_en <= 1'b0;
        end else begin
            trim_even <= override_trim_even ? host_trim_even : sequencer_trim_even;
            trim_odd <= override_trim_odd ? host_trim_odd : sequencer_trim_odd;
            trim_err <= override_trim_err ? host_trim_err : sequencer_trim_err;
            dlev <= override_dlev ? host_dlev : sequencer_dlev;
            cal_en <= sequencer_cal_en;
        end
    end

endmodule
