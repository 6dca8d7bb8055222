module lock_detect (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       running,
    input  logic       accept,
    input  logic       range,
    input  logic       count_error,
    input  logic [3:0] d,

    output logic       locked,
    output logic       acquired,
    output logic       steady
);

    localparam int unsigned LOCK_CYCLES = 32;
    localparam int unsigned UNLOCK_CYCLES = 4;

    logic [15:0][4:0] history;
    logic signed [8:0] sum;
    logic signed [8:0] sum_next;
    logic signed [4:0] code;
    logic [5:0] good_run;
    logic [2:0] bad_run;
    logic good;
    logic bad;
    logic centred;
    logic measured;

    assign code = $signed({1'b0, d}) - 5'sd8;
    assign measured = accept;
    assign good = measured && !range && !count_error;
    assign bad = !measured || range;
    assign acquired = !locked && good && good_run >= 6'(LOCK_CYCLES - 1) && centred;
    assign steady = good && good_run >= 6'(LOCK_CYCLES / 2 - 1) && centred;

    // mean of the last 16 accepted codes within +-1 lsb of mid-scale
    assign sum_next = sum + 9'(code) - 9'($signed(history[15]));
    assign centred = sum_next >= -9'sd16 && sum_next <= 9'sd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            sum <= 9'sd0;
        end else if (!running) begin
            history <= '0;
            sum <= 9'sd0;
        end else if (measured) begin
            history <= {history[14:0], code};
            sum <= sum_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_run <= 6'd0;
            bad_run <= 3'd0;
            locked <= 1'b0;
        end else if (!running) begin
            good_run <= 6'd0;
            bad_run <= 3'd0;
            locked <= 1'b0;
        end else begin
            // A cycle that was not measured (EARLY, or no result) holds the run, so the LEAD servo's
            // occasional EARLY cycle does not restart it; a run of them unlocks below.
            if (measured && !good)
                good_run <= 6'd0;
            else if (!measured && bad_run == 3'(UNLOCK_CYCLES - 1))
                good_run <= 6'd0;
            else if (good && good_run != 6'(LOCK_CYCLES))
                good_run <= good_run + 6'd1;
            bad_run <= !bad ? 3'd0 : bad_run == 3'(UNLOCK_CYCLES) ? bad_run : bad_run + 3'd1;
            if (count_error || (bad && bad_run == 3'(UNLOCK_CYCLES - 1)))
                locked <= 1'b0;
            else if (acquired)
                locked <= 1'b1;
        end
    end

endmodule
