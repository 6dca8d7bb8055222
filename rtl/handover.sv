module handover #(
    parameter int unsigned LEAD_PRESET = 32
) (
    input  logic        fref,
    input  logic        rst_n,

    // ckr domain, registered one ckr edge before the fref that launches them
    input  logic [2:0]  nr_next,
    input  logic [7:0]  nc_next,
    input  logic [5:0]  lead_next,

    // tdc and tau, held until fref
    input  logic [14:0] t_in,
    input  logic        range_in,
    input  logic        done_in,
    input  logic        early_in,
    input  logic        late_in,

    output logic [2:0]  nr,
    output logic [7:0]  nc,
    output logic [5:0]  lead,

    output logic [14:0] t,
    output logic        range,
    output logic        valid,
    output logic        early,
    output logic        late
);

    // Each fref edge launches nr and nc for the next cycle and lead for the cycle it starts, and captures
    // the result of the cycle before. The captured bits cross into ckr, which follows fref by one to two
    // ckv periods, and that crossing is constrained as it is.
    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            nr <= 3'd0;
            nc <= 8'd0;
            lead <= 6'(LEAD_PRESET);
            t <= 15'h00ff;
            range <= 1'b0;
            valid <= 1'b0;
            early <= 1'b0;
            late <= 1'b0;
        end else begin
            nr <= nr_next;
            nc <= nc_next;
            lead <= lead_next;
            t <= t_in;
            range <= range_in;
            valid <= done_in;
            early <= early_in;
            late <= late_in;
        end
    end

endmodule
