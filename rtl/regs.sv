// Register block on clk160. A code register takes the host's value and reads back the code in use,
// which is the host's value while its override bit in CTRL is set. Restart and the PRBS count clear
// are write pulses that read as zero.
module regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_write,
    input  logic               reg_read,
    output logic [15:0]        reg_rdata,

    output logic               enable,
    output logic               restart,
    output logic               prbs_clear,
    output logic               override_pi,
    output logic               override_trim_even,
    output logic               override_trim_odd,
    output logic               override_trim_err,
    output logic               override_dlev,
    output logic [15:0]        settle,
    output logic [15:0]        timeout,
    output logic [3:0]         proportional_shift,
    output logic [3:0]         integral_shift,
    output logic [3:0]         tracking_proportional_shift,
    output logic [3:0]         tracking_integral_shift,
    output logic signed [7:0]  vote_bias,
    output logic [6:0]         host_pi_code,
    output logic [5:0]         host_trim_even,
    output logic [5:0]         host_trim_odd,
    output logic [5:0]         host_trim_err,
    output logic [5:0]         host_dlev,

    input  logic [2:0]         state,
    input  logic               ready,
    input  logic [2:0]         cause,
    input  logic [2:0]         trim_failed,
    input  logic [6:0]         pi_code,
    input  logic [5:0]         trim_even,
    input  logic [5:0]         trim_odd,
    input  logic [5:0]         trim_err,
    input  logic [5:0]         dlev,
    input  logic signed [19:0] frequency,
    input  logic [15:0]        prbs_errors
);

    localparam logic [4:0] CTRL = 5'd0, STATUS = 5'd1, SETTLE = 5'd2, PI_CODE = 5'd3,
                           TRIM_EVEN = 5'd4, TRIM_ODD = 5'd5, TRIM_ERR = 5'd6, DLEV = 5'd7,
                           CDR_GAIN = 5'd8, FREQ = 5'd9, TIMEOUT = 5'd10, PRBS_ERRORS = 5'd11,
                           VOTE_BIAS = 5'd12;

    // 2.5 ms at 160 MHz, rounded up to whole steps of 256 cycles
    localparam logic [15:0] SETTLE_DEFAULT = 16'd1563;
    localparam logic [15:0] TIMEOUT_DEFAULT = 16'd64;
    localparam logic [3:0]  PROPORTIONAL_DEFAULT = 4'd10;
    localparam logic [3:0]  INTEGRAL_DEFAULT = 4'd7;
    localparam logic [3:0]  TRACKING_PROPORTIONAL_DEFAULT = 4'd7;
    localparam logic [3:0]  TRACKING_INTEGRAL_DEFAULT = 4'd5;
    // eighths of a vote a cycle, which holds the loop about 8 ps late of the Mueller-Muller zero at ss
    localparam logic signed [7:0] VOTE_BIAS_DEFAULT = 8'sd20;

    logic [15:0] ctrl_value, status_value, gain_value;
    logic [15:0] read_value;

    assign ctrl_value = {8'd0, override_dlev, override_trim_err, override_trim_odd, override_trim_even,
                         override_pi, 2'b00, enable};
    assign status_value = {1'b0, trim_failed, 1'b0, cause, 3'd0, ready, 1'b0, state};
    assign gain_value = {tracking_integral_shift, tracking_proportional_shift, integral_shift, proportional_shift};

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            restart <= 1'b0;
            prbs_clear <= 1'b0;
            override_pi <= 1'b0;
            override_trim_even <= 1'b0;
            override_trim_odd <= 1'b0;
            override_trim_err <= 1'b0;
            override_dlev <= 1'b0;
            settle <= SETTLE_DEFAULT;
            timeout <= TIMEOUT_DEFAULT;
            proportional_shift <= PROPORTIONAL_DEFAULT;
            integral_shift <= INTEGRAL_DEFAULT;
            tracking_proportional_shift <= TRACKING_PROPORTIONAL_DEFAULT;
            tracking_integral_shift <= TRACKING_INTEGRAL_DEFAULT;
            vote_bias <= VOTE_BIAS_DEFAULT;
            host_pi_code <= '0;
            host_trim_even <= 6'd32;
            host_trim_odd <= 6'd32;
            host_trim_err <= 6'd32;
            host_dlev <= '0;
        end else begin
            restart <= 1'b0;
            prbs_clear <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    CTRL: begin
                        enable <= reg_wdata[0];
                        restart <= reg_wdata[1];
                        prbs_clear <= reg_wdata[2];
                        override_pi <= reg_wdata[3];
                        override_trim_even <= reg_wdata[4];
                        override_trim_odd <= reg_wdata[5];
                        override_trim_err <= reg_wdata[6];
                        override_dlev <= reg_wdata[7];
                    end
                    SETTLE: settle <= reg_wdata;
                    PI_CODE: host_pi_code <= reg_wdata[6:0];
                    TRIM_EVEN: host_trim_even <= reg_wdata[5:0];
                    TRIM_ODD: host_trim_odd <= reg_wdata[5:0];
                    TRIM_ERR: host_trim_err <= reg_wdata[5:0];
                    DLEV: host_dlev <= reg_wdata[5:0];
                    CDR_GAIN: begin
                        proportional_shift <= reg_wdata[3:0];
                        integral_shift <= reg_wdata[7:4];
                        tracking_proportional_shift <= reg_wdata[11:8];
                        tracking_integral_shift <= reg_wdata[15:12];
                    end
                    TIMEOUT: timeout <= reg_wdata;
                    VOTE_BIAS: vote_bias <= reg_wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            CTRL: read_value = ctrl_value;
            STATUS: read_value = status_value;
            SETTLE: read_value = settle;
            PI_CODE: read_value = {9'd0, pi_code};
            TRIM_EVEN: read_value = {10'd0, trim_even};
            TRIM_ODD: read_value = {10'd0, trim_odd};
            TRIM_ERR: read_value = {10'd0, trim_err};
            DLEV: read_value = {10'd0, dlev};
            CDR_GAIN: read_value = gain_value;
            // 2^-12 LSB a cycle
            FREQ: read_value = 16'(frequency >>> 4);
            TIMEOUT: read_value = timeout;
            PRBS_ERRORS: read_value = prbs_errors;
            VOTE_BIAS: read_value = 16'(vote_bias);
            default: read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else if (reg_read)
            reg_rdata <= read_value;
    end

endmodule
