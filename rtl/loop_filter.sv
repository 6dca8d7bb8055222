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
    output logic [15:0]        integ_code
);

    localparam logic signed [33:0] INTEG_MAX = 34'sh03fffffff;
    localparam logic signed [19:0] FINE_MAX = 20'sd1023;
    localparam int unsigned CANDIDATES = 17;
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
    filter_state_t chosen;
    filter_state_t held_next;
    logic [4:0] index;
    logic slow;
    logic update;

    // integrator with 20 fraction bits, clamped to the fine range; proportional path added, the sum's
    // fraction noise-shaped to first order
    function automatic filter_state_t advance(input logic signed [33:0] base, input logic signed [15:0] error,
                                              input logic [15:0] alpha_gain, input logic [15:0] rho_gain,
                                              input logic [19:0] carry, input logic signed [10:0] offset);
        logic signed [33:0] integ_sum;
        logic signed [31:0] integ_next;
        logic signed [39:0] shaped;
        logic signed [19:0] fine_value;
        integ_sum = base - 34'($signed({1'b0, rho_gain}) * error);
        integ_next = integ_sum < 34'sd0 ? 32'sd0 : integ_sum > INTEG_MAX ? 32'(INTEG_MAX) : 32'(integ_sum);
        shaped = 40'(integ_next) - (40'($signed({1'b0, alpha_gain}) * error) <<< 4) + $signed({20'd0, carry})
                 + (40'(offset) <<< 20);
        fine_value = 20'(shaped >>> 20);
        advance.integrator = integ_next;
        advance.fine = fine_value < 20'sd0 ? 10'd0 : fine_value > FINE_MAX ? 10'd1023 : fine_value[9:0];
        advance.residue = shaped[19:0];
    endfunction

    assign integ_code = integrator[29:14];

    // A frequency step sets the integrator to the mean fine code of the window less the measured
    // error. The proportional path carries much of the frequency while the counter path pulls, so a
    // step relative to the integrator alone would miss it.
    assign window_total = (window_first ? 14'd0 : window_sum) + 14'(fine);
    assign slow_base = step ? $signed({4'd0, window_total, 16'd0}) - 34'(frequency_step) : 34'(integrator);
    assign slow_error = step ? 16'sd0 : coarse_error;

    // Every outcome of the tdc is prepared from the registers over the whole reference period: candidate i
    // is code i, candidate 16 is the saturated code above the range (code 0 saturated equals code 0). The
    // fref-to-ckr crossing leaves only one to two ckv periods, enough for the encoder and this select.
    assign slow_next = advance(slow_base, slow_error, alpha, rho, residue, cal_offset);
    for (genvar i = 0; i < CANDIDATES; i++) begin : candidate
        localparam logic signed [15:0] ERROR = i == 16 ? 16'sd128 : 16'((i - 8) * 16);
        assign fast_next[i] = advance(34'(integrator), ERROR, alpha, rho, residue, cal_offset);
    end

    // Held for a calibration step, the integrator stays and its fraction is still shaped. The calibration
    // offset is added to every outcome, held or running.
    assign held_next = advance(34'(integrator), 16'sd0, alpha, rho, residue, cal_offset);

    // outcome select
    assign slow = step || count_error || (accept && range && far);
    assign index = range ? (code[3] ? 5'd16 : 5'd0) : {1'b0, code};
    assign chosen = slow ? slow_next : fast_next[index];
    assign update = running && !hold && (slow || accept);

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
