module loop_filter #(
    parameter int unsigned FINE_PRESET = 512,
    parameter int unsigned INTEG_PRESET = FINE_PRESET * 64
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               load_presets,
    input  logic [9:0]         fine_preset,
    input  logic [15:0]        integ_preset,
    input  logic               running,
    input  logic               hold,
    input  logic [15:0]        alpha,
    input  logic [15:0]        rho,
    input  logic               acquire,
    input  logic               centre,
    input  logic               cal_active,
    input  logic               cal_hold,
    input  logic signed [10:0] cal_offset,

    // captured at the last fref, one to two ckv periods before this ckr edge
    input  logic               accept,
    input  logic               range,
    input  logic [3:0]         code,

    // ckr domain, a full reference period
    input  logic               count_error,
    input  logic               far,
    input  logic signed [15:0] coarse_error,
    input  logic               measuring,
    input  logic               window_first,
    input  logic               step,
    input  logic signed [31:0] frequency_step,

    output logic [9:0]         fine,
    output logic [15:0]        integ_code,
    output logic               pulling
);

    localparam logic signed [33:0] INTEG_MAX = 34'sh03fffffff;
    localparam logic signed [19:0] FINE_MAX = 20'sd1023;
    localparam int unsigned CANDIDATES = 17;
    localparam int unsigned STEPS = 8;
    localparam logic [9:0] FINE_CENTRE = 10'd512;

    typedef struct packed {
        logic signed [31:0] integrator;
        logic [9:0]         fine;
        logic [19:0]        residue;
    } filter_state_t;

    logic signed [31:0] integrator;
    logic [19:0] residue;
    logic [13:0] window_sum;
    logic [13:0] window_total;
    logic signed [33:0] slow_base;
    logic signed [15:0] slow_error;
    filter_state_t slow_next;
    filter_state_t fast_next [CANDIDATES];
    logic signed [33:0] rho_multiple [STEPS + 1];
    logic signed [39:0] alpha_multiple [STEPS + 1];
    logic signed [39:0] carry_offset;
    filter_state_t chosen;
    filter_state_t held_next;
    logic [4:0] index;
    logic slow;
    logic update;
    logic saturated;
    logic saturated_high;
    logic [2:0] saturated_run;
    logic gear;
    logic pulled;
    logic [15:0] alpha_fast;
    logic [15:0] rho_fast;
    logic signed [33:0] rho_saturated;
    logic signed [39:0] alpha_saturated;

    // integrator with 20 fraction bits, clamped to the fine range; proportional path added, the sum's
    // fraction noise-shaped to first order
    function automatic filter_state_t settle(input logic signed [33:0] integ_sum,
                                             input logic signed [39:0] offset_sum);
        logic signed [31:0] integ_next;
        logic signed [39:0] shaped;
        logic signed [19:0] fine_value;
        integ_next = integ_sum < 34'sd0 ? 32'sd0 : integ_sum > INTEG_MAX ? 32'(INTEG_MAX) : 32'(integ_sum);
        shaped = 40'(integ_next) + offset_sum;
        fine_value = 20'(shaped >>> 20);
        settle.integrator = integ_next;
        settle.fine = fine_value < 20'sd0 ? 10'd0 : fine_value > FINE_MAX ? 10'd1023 : fine_value[9:0];
        settle.residue = shaped[19:0];
    endfunction

    function automatic filter_state_t advance(input logic signed [33:0] base, input logic signed [15:0] error,
                                              input logic [15:0] alpha_gain, input logic [15:0] rho_gain,
                                              input logic signed [39:0] offset_sum);
        advance = settle(base - 34'($signed({1'b0, rho_gain}) * error),
                         offset_sum - (40'($signed({1'b0, alpha_gain}) * error) <<< 4));
    endfunction

    assign integ_code = integrator[29:14];
    assign pulling = pulled;

    // A frequency step sets the integrator to the mean fine code of the window less the measured
    // error. The proportional path carries much of the frequency while the counter path pulls, so a
    // step relative to the integrator alone would miss it.
    assign window_total = (window_first ? 14'd0 : window_sum) + 14'(fine);
    assign slow_base = step ? $signed({4'd0, window_total, 16'd0}) - 34'(frequency_step) : 34'(integrator);
    assign slow_error = step ? 16'sd0 : coarse_error;

    // fraction carried from the last cycle, plus the calibration offset
    assign carry_offset = $signed({20'd0, residue}) + (40'(cal_offset) <<< 20);

    // Every outcome of the tdc is prepared from the registers over the whole reference period: candidate i
    // is code i, candidate 16 is the saturated code above the range (code 0 saturated equals code 0). The
    // fref-to-ckr crossing leaves only one to two ckv periods, enough for the encoder and this select.
    assign slow_next = advance(slow_base, slow_error, alpha, rho, carry_offset);

    // Once the counter path has pulled or the tdc has saturated for 4 cycles, the tdc's outcomes run at twice
    // the bandwidth with the same damping (alpha x2, rho x4) until lock, so the integrator's excess after a
    // frequency step or a cold start decays four times faster. The counter path keeps the tracking gains,
    // because its coarse error would overshoot at the higher ones, and a start from presets near lock keeps
    // them too.
    assign alpha_fast = pulled && alpha < 16'h8000 ? alpha << 1 : alpha;
    assign rho_fast = pulled && rho < 16'h4000 ? rho << 2 : rho;

    // Candidate i has the error 16 (i - 8), so its two products are the gains times 16 k and 256 k, with
    // k from -8 to 8. The multiples are formed once, from shifts and four adders for each gain.
    assign rho_multiple[0] = 34'sd0;
    assign rho_multiple[1] = 34'({rho_fast, 4'd0});
    assign rho_multiple[2] = rho_multiple[1] <<< 1;
    assign rho_multiple[3] = rho_multiple[1] + rho_multiple[2];
    assign rho_multiple[4] = rho_multiple[1] <<< 2;
    assign rho_multiple[5] = rho_multiple[1] + rho_multiple[4];
    assign rho_multiple[6] = rho_multiple[3] <<< 1;
    assign rho_multiple[8] = rho_multiple[1] <<< 3;
    assign rho_multiple[7] = rho_multiple[8] - rho_multiple[1];

    assign alpha_multiple[0] = 40'sd0;
    assign alpha_multiple[1] = 40'({alpha_fast, 8'd0});
    assign alpha_multiple[2] = alpha_multiple[1] <<< 1;
    assign alpha_multiple[3] = alpha_multiple[1] + alpha_multiple[2];
    assign alpha_multiple[4] = alpha_multiple[1] <<< 2;
    assign alpha_multiple[5] = alpha_multiple[1] + alpha_multiple[4];
    assign alpha_multiple[6] = alpha_multiple[3] <<< 1;
    assign alpha_multiple[8] = alpha_multiple[1] <<< 3;
    assign alpha_multiple[7] = alpha_multiple[8] - alpha_multiple[1];

    // After 4 saturated cycles in a row on one side the saturated error doubles, because the phase error then
    // lies well beyond the tdc's range and the full-scale code alone pulls it in over 50 to 150 cycles.
    assign gear = saturated_run[2];
    assign rho_saturated = gear ? rho_multiple[STEPS] <<< 1 : rho_multiple[STEPS];
    assign alpha_saturated = gear ? alpha_multiple[STEPS] <<< 1 : alpha_multiple[STEPS];

    for (genvar i = 0; i < CANDIDATES; i++) begin : candidate
        if (i == 0)
            assign fast_next[i] = settle(34'(integrator) + rho_saturated, carry_offset + alpha_saturated);
        else if (i == CANDIDATES - 1)
            assign fast_next[i] = settle(34'(integrator) - rho_saturated, carry_offset - alpha_saturated);
        else if (i < STEPS)
            assign fast_next[i] = settle(34'(integrator) + rho_multiple[STEPS - i],
                                         carry_offset + alpha_multiple[STEPS - i]);
        else if (i == STEPS)
            assign fast_next[i] = settle(34'(integrator), carry_offset);
        else
            assign fast_next[i] = settle(34'(integrator) - rho_multiple[i - STEPS],
                                         carry_offset - alpha_multiple[i - STEPS]);
    end

    // Held for a calibration step, the integrator stays and its fraction is still shaped (the zero-error
    // outcome). The calibration offset is added to every outcome, held or running.
    assign held_next = fast_next[STEPS];

    // outcome select
    assign slow = step || count_error || (accept && range && far);
    assign index = range ? (code[3] ? 5'd16 : 5'd0) : {1'b0, code};
    assign chosen = slow ? slow_next : fast_next[index];
    assign update = running && !hold && (slow || accept);

    // saturated cycles in a row on one side
    assign saturated = update && !slow && !cal_active && range;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            saturated_run <= 3'd0;
            saturated_high <= 1'b0;
        end else if (load_presets || centre || (update && !saturated)) begin
            saturated_run <= 3'd0;
        end else if (saturated) begin
            saturated_high <= code[3];
            if (saturated_high != code[3])
                saturated_run <= 3'd0;
            else if (saturated_run != 3'd7)
                saturated_run <= saturated_run + 3'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pulled <= 1'b0;
        else if (load_presets || !acquire)
            pulled <= 1'b0;
        else if ((update && slow) || saturated_run[2])
            pulled <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            window_sum <= 14'd0;
        else if (measuring)
            window_sum <= window_total;
    end

    // FINE latency, cycle k being the snapshot at fref k:
    //   fref k+1  tdc result of cycle k captured by the hand-over
    //   ckr k+1   code encoded, candidate selected, FINE registered and on the dco pins
    // The candidates were computed between ckr k and ckr k+1 from the state left by ckr k.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= 32'(INTEG_PRESET) <<< 14;
            fine <= 10'(FINE_PRESET);
            residue <= 20'd0;
        end else if (load_presets) begin
            integrator <= 32'(integ_preset) <<< 14;
            fine <= fine_preset;
            residue <= 20'd0;
        end else if (centre) begin
            integrator <= 32'(FINE_CENTRE) <<< 20;
            fine <= FINE_CENTRE;
            residue <= 20'd0;
        end else if (cal_hold || (cal_active && !update)) begin
            // a cycle without a result still takes the calibration offset
            fine <= held_next.fine;
            residue <= held_next.residue;
        end else if (update) begin
            integrator <= chosen.integrator;
            fine <= chosen.fine;
            residue <= chosen.residue;
        end
    end

endmodule
