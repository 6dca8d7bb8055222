module gain_cal (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               start,
    input  logic               abort,
    input  logic [9:0]         step,
    input  logic [7:0]         expect_code,
    input  logic [15:0]        alpha,
    input  logic [15:0]        rho,

    input  logic               accept,
    input  logic               range,
    input  logic [3:0]         d,

    output logic               hold,
    output logic signed [10:0] offset,
    output logic               done,

    output logic [15:0]        alpha_used,
    output logic [15:0]        rho_used,
    output logic [15:0]        result,
    output logic [15:0]        status,
    output logic signed [15:0] sum
);

    localparam logic [2:0] LAST_POSITION = 3'd7;
    localparam logic [5:0] MINIMUM_READS = 6'd16;
    localparam logic [15:0] SCALE_LOW = 16'd2048;
    localparam logic [15:0] SCALE_HIGH = 16'd12288;
    localparam logic [15:0] SCALE_ONE = 16'd4096;
    localparam int unsigned NUMERATOR_BITS = 22;

    typedef enum logic [1:0] {
        PHASE_IDLE = 2'd0,
        PHASE_STEP = 2'd1,
        PHASE_DIVIDE = 2'd2
    } phase_t;

    phase_t phase;
    logic [4:0] repeat_index;
    logic [2:0] position;
    logic negative;
    logic signed [10:0] half_step;
    logic signed [15:0] dither_product;
    logic signed [10:0] dither;
    logic signed [10:0] bias;
    logic signed [10:0] signed_step;
    logic [3:0] baseline;
    logic baseline_ok;
    logic signed [15:0] change;
    logic [5:0] reads;

    logic [NUMERATOR_BITS-1:0] numerator;
    logic [NUMERATOR_BITS-1:0] quotient;
    logic [NUMERATOR_BITS:0] remainder;
    logic [NUMERATOR_BITS:0] shifted;
    logic [15:0] divisor;
    logic [4:0] divide_count;

    logic [15:0] scale;
    logic calibrated;
    logic out_of_window;
    logic too_few;
    logic aborted;
    logic finished;
    logic [15:0] measured;
    logic [31:0] alpha_product;
    logic [31:0] rho_product;

    // Each repeat of 8 cycles: bias added to the running loop, one more running cycle, then held for the step,
    // the baseline read, the return and the step read, and two running cycles. The loop so runs for 4 cycles
    // between the holds. The bias is half a step against the step, so both reads sit about mid-scale, and
    // the return cancels bias and step, so the loop only takes up drift. The reads are taken from snapshots
    // whose cycle held no change of FINE, because ckr follows fref by one or two ckv periods and the snapshot
    // inside a changed cycle sees only part of it.
    assign negative = repeat_index[0];
    assign half_step = $signed({2'b0, step[9:1]});

    // A dither over eight levels, 7/64 of a step either way (about half an LSB at the nominal gain), moves
    // the reads across the tdc quantization, which would otherwise round every read the same way without noise.
    assign dither_product = $signed(16'({repeat_index[3:1], 1'b0})) - 16'sd7;
    assign dither = 11'((dither_product * $signed({6'd0, step})) >>> 6);
    assign bias = (negative ? half_step : -half_step) + dither;
    assign signed_step = negative ? -$signed({1'b0, step}) : $signed({1'b0, step});

    always_comb begin
        case (position)
            3'd0: offset = bias;
            3'd2: offset = signed_step;
            3'd4: offset = -(bias + signed_step);
            default: offset = 11'sd0;
        endcase
        if (phase != PHASE_STEP)
            offset = 11'sd0;
    end

    assign hold = phase == PHASE_STEP && position >= 3'd2 && position <= 3'd5;
    assign change = $signed(16'(d)) - $signed(16'(baseline));

    // restoring division for 4096 / (L / L nominal)
    assign shifted = {remainder[NUMERATOR_BITS-1:0], numerator[NUMERATOR_BITS-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= PHASE_IDLE;
            repeat_index <= 5'd0;
            position <= 3'd0;
            baseline <= 4'd8;
            baseline_ok <= 1'b0;
            sum <= 16'sd0;
            reads <= 6'd0;
            numerator <= '0;
            quotient <= '0;
            remainder <= '0;
            divisor <= 16'd1;
            divide_count <= 5'd0;
            scale <= SCALE_ONE;
            measured <= 16'd0;
            calibrated <= 1'b0;
            out_of_window <= 1'b0;
            too_few <= 1'b0;
            aborted <= 1'b0;
            finished <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort && phase != PHASE_IDLE) begin
                phase <= PHASE_IDLE;
                aborted <= 1'b1;
            end else if (start) begin
                phase <= PHASE_STEP;
                repeat_index <= 5'd0;
                position <= 3'd0;
                sum <= 16'sd0;
                reads <= 6'd0;
                calibrated <= 1'b0;
                out_of_window <= 1'b0;
                too_few <= 1'b0;
                aborted <= 1'b0;
                finished <= 1'b0;
                scale <= SCALE_ONE;
                measured <= 16'd0;
            end else begin
                case (phase)
                    PHASE_STEP: begin
                        // reads with RANGE set or without a valid result are dropped
                        if (position == 3'd3) begin
                            baseline <= d;
                            baseline_ok <= accept && !range;
                        end
                        if (position == 3'd5 && baseline_ok && accept && !range) begin
                            sum <= sum + (negative ? -change : change);
                            reads <= reads + 6'd1;
                        end
                        if (position != LAST_POSITION) begin
                            position <= position + 3'd1;
                        end else begin
                            position <= 3'd0;
                            repeat_index <= repeat_index + 5'd1;
                            if (repeat_index == 5'd31) begin
                                // the loop tracks with the default gains while the division runs
                                phase <= PHASE_DIVIDE;
                                done <= 1'b1;
                                numerator <= {14'(reads) * 14'(expect_code), 8'd0};
                                divisor <= sum > 16'sd0 ? sum : 16'sd1;
                                remainder <= '0;
                                quotient <= '0;
                                divide_count <= 5'd0;
                            end
                        end
                    end
                    PHASE_DIVIDE: begin
                        if (divide_count != 5'(NUMERATOR_BITS)) begin
                            numerator <= numerator << 1;
                            if (shifted >= {7'd0, divisor}) begin
                                remainder <= shifted - {7'd0, divisor};
                                quotient <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
                            end else begin
                                remainder <= shifted;
                                quotient <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
                            end
                            divide_count <= divide_count + 5'd1;
                        end else begin
                            phase <= PHASE_IDLE;
                            finished <= 1'b1;
                            measured <= quotient > NUMERATOR_BITS'(16'hffff) ? 16'hffff : quotient[15:0];
                            too_few <= reads < MINIMUM_READS || sum <= 16'sd0;
                            out_of_window <= quotient < NUMERATOR_BITS'(SCALE_LOW)
                                             || quotient > NUMERATOR_BITS'(SCALE_HIGH);
                            if (reads >= MINIMUM_READS && sum > 16'sd0 && quotient >= NUMERATOR_BITS'(SCALE_LOW)
                                && quotient <= NUMERATOR_BITS'(SCALE_HIGH)) begin
                                calibrated <= 1'b1;
                                scale <= quotient[15:0];
                            end
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // filter gains scaled by 1 / L, scale with 12 fraction bits
    assign alpha_product = alpha * scale;
    assign rho_product = rho * scale;
    assign alpha_used = !calibrated ? alpha : alpha_product[31:28] != 4'd0 ? 16'hffff : alpha_product[27:12];
    assign rho_used = !calibrated ? rho : rho_product[31:28] != 4'd0 ? 16'hffff : rho_product[27:12];

    assign result = measured;
    assign status = {2'd0, reads, 2'd0, phase != PHASE_IDLE, aborted, too_few, out_of_window, calibrated, finished};

endmodule
