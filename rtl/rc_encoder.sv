module rc_encoder #(
    parameter logic [15:0] PHASE_PRESET = 16'd0
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic [15:0]      fcw_frac,
    input  logic [15:0]      c0_cu,
    input  logic [15:0][7:0] nc_table,
    input  logic [5:0]       lead_base,
    input  logic signed [7:0] lead_slope,

    output logic [15:0]      phase,
    output logic [2:0]       nr,
    output logic [7:0]       nc,
    output logic             seldly,
    output logic [5:0]       lead
);

    logic [15:0] phase_next;
    logic [12:0] remainder;
    logic [25:0] square;
    logic [29:0] taylor;
    logic [45:0] weighted;
    logic [13:0] nc_taylor;
    logic signed [14:0] nc_corrected;
    logic signed [14:0] slope_term;
    logic signed [8:0] slope_held;
    logic signed [8:0] lead_sum;

    // Cycle k is the snapshot at fref k, and ckr k follows fref k by one to two ckv periods.
    //   phase    phi(k) from ckr k-2 to ckr k-1
    //   nr, nc   phi(k), registered at ckr k-2, launched at fref k-1, used in the pre-discharge that ends
    //            before fref k
    //   seldly   phi(k), registered at ckr k-1 and driven straight to the tau, so it holds from ckr k-1
    //            to ckr k, over fref k and fref'
    //   lead     feed-forward of phi(k) registered at ckr k-1 and added to the base without a register,
    //            launched at fref k, used in the lead-in of cycle k
    assign phase_next = phase + fcw_frac;

    // (r + r^2) * c0_cu with r = phi - nr / 8, rounded
    assign remainder = phase_next[12:0];
    assign square = remainder * remainder;
    assign taylor = {1'b0, remainder, 16'd0} + 30'(square);
    assign weighted = taylor * c0_cu;
    assign nc_taylor = 14'((weighted + (46'd1 << 31)) >> 32);

    // sparse correction over sixteenths of phi
    assign nc_corrected = $signed({1'b0, nc_taylor}) + 15'($signed(nc_table[phase_next[15:12]]));

    // lead feed-forward, slope in codes over one full phi
    assign slope_term = (lead_slope * $signed({1'b0, phase[15:10]})) >>> 6;
    assign lead_sum = $signed({3'd0, lead_base}) + slope_held;
    assign lead = lead_sum < 9'sd0 ? 6'd0 : lead_sum > 9'sd63 ? 6'd63 : lead_sum[5:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= PHASE_PRESET;
            nr <= 3'd0;
            nc <= 8'd0;
            seldly <= 1'b1;
            slope_held <= 9'sd0;
        end else begin
            phase <= phase_next;
            nr <= phase_next[15:13];
            nc <= nc_corrected < 15'sd0 ? 8'd0 : nc_corrected > 15'sd255 ? 8'd255 : nc_corrected[7:0];
            // keep the captured ckv falling edge at least T/8 away from fref'
            seldly <= phase[15:13] < 3'd5;
            slope_held <= 9'(slope_term);
        end
    end

endmodule
