module rc_encoder #(
    parameter int unsigned LEAD_PRESET = 32
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic [15:0]      fcw_frac,
    input  logic [15:0]      c0_cu,
    input  logic [15:0][7:0] nc_table,
    input  logic [5:0]       lead_preset,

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

    // codes launched at ckr k are loaded at fref k+1 and used for the snapshot of edge k+2
    assign phase_next = phase + fcw_frac;

    // (r + r^2) * c0_cu with r = phi - nr / 8, rounded
    assign remainder = phase_next[12:0];
    assign square = remainder * remainder;
    assign taylor = {1'b0, remainder, 16'd0} + 30'(square);
    assign weighted = taylor * c0_cu;
    assign nc_taylor = 14'((weighted + (46'd1 << 31)) >> 32);

    // sparse correction over sixteenths of phi
    assign nc_corrected = $signed({1'b0, nc_taylor}) + 15'($signed(nc_table[phase_next[15:12]]));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 16'd0;
            nr <= 3'd0;
            nc <= 8'd0;
            seldly <= 1'b1;
            lead <= 6'(LEAD_PRESET);
        end else begin
            phase <= phase_next;
            nr <= phase_next[15:13];
            nc <= nc_corrected < 15'sd0 ? 8'd0 : nc_corrected > 15'sd255 ? 8'd255 : nc_corrected[7:0];
            // keep the captured ckv falling edge at least T/8 away from fref'
            seldly <= phase_next[15:13] < 3'd5;
            lead <= lead_preset;
        end
    end

endmodule
