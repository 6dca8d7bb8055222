module loop_filter #(
    parameter int unsigned FINE_PRESET = 512,
    parameter int unsigned INTEG_PRESET = FINE_PRESET * 64
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               load_presets,
    input  logic [9:0]         fine_preset,
    input  logic [15:0]        integ_preset,
    input  logic               hold,
    input  logic [15:0]        alpha,
    input  logic [15:0]        rho,

    input  logic               update,
    input  logic signed [15:0] error,
    input  logic               measuring,
    input  logic               window_first,
    input  logic               step,
    input  logic signed [31:0] frequency_step,

    output logic [9:0]         fine,
    output logic [15:0]        integ_code
);

    localparam logic signed [33:0] INTEG_MAX = 34'sh03fffffff;
    localparam logic signed [19:0] FINE_MAX = 20'sd1023;

    logic signed [31:0] integrator;
    logic signed [32:0] integ_product;
    logic signed [33:0] integ_delta;
    logic signed [32:0] proportional_product;
    logic signed [33:0] integ_sum;
    logic signed [31:0] integ_next;
    logic signed [39:0] proportional;
    logic signed [39:0] shaped;
    logic signed [19:0] fine_value;
    logic [9:0] fine_next;
    logic [19:0] residue;
    logic [13:0] window_sum;
    logic [13:0] window_total;
    logic signed [33:0] integ_base;

    // integral path, 20 fraction bits, clamped to the fine range
    assign integ_code = integrator[29:14];

    // A frequency step sets the integrator to the mean fine code of the window less the measured
    // error. The proportional path carries much of the frequency while the counter path pulls, so a
    // step relative to the integrator alone would miss it.
    assign window_total = (window_first ? 14'd0 : window_sum) + 14'(fine);
    assign integ_base = step ? $signed({4'd0, window_total, 16'd0}) - 34'(frequency_step) : 34'(integrator);

    assign integ_product = $signed({1'b0, rho}) * error;
    assign integ_delta = 34'(integ_product);
    assign integ_sum = integ_base - integ_delta;
    assign integ_next = integ_sum < 34'sd0 ? 32'sd0 : integ_sum > INTEG_MAX ? 32'(INTEG_MAX) : 32'(integ_sum);

    // proportional path, fraction of the sum noise-shaped to first order
    assign proportional_product = $signed({1'b0, alpha}) * error;
    assign proportional = 40'(proportional_product) <<< 4;
    assign shaped = 40'(integ_next) - proportional + $signed({20'd0, residue});
    assign fine_value = 20'(shaped >>> 20);
    assign fine_next = fine_value < 20'sd0 ? 10'd0 : fine_value > FINE_MAX ? 10'd1023 : fine_value[9:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            window_sum <= 14'd0;
        else if (measuring)
            window_sum <= window_total;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= 32'(INTEG_PRESET) <<< 14;
            fine <= 10'(FINE_PRESET);
            residue <= 20'd0;
        end else if (load_presets) begin
            integrator <= 32'(integ_preset) <<< 14;
            fine <= fine_preset;
            residue <= 20'd0;
        end else if ((update || step) && !hold) begin
            integrator <= integ_next;
            fine <= fine_next;
            residue <= shaped[19:0];
        end
    end

endmodule
