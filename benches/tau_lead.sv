`timescale 1ns / 1ps

module tau_lead (
    input  logic [4:0]  inputs,
    output logic [12:0] outputs
);

    logic rst_n;
    logic fref;
    logic done;
    logic early;
    logic late;

    logic ckr;
    logic started;
    logic valid_seen;
    logic early_seen;
    logic late_seen;
    logic searching;
    logic reading;
    logic [4:0] step;
    logic seen;
    logic finished;
    logic [5:0] base;
    logic [5:0] lead;

    assign {rst_n, fref, done, early, late} = inputs;
    assign outputs = {finished, base, lead};
    assign finished = seen && !searching;

    // FREF falling stands for CKR
    assign ckr = !fref;

    // hand-over: flags captured and LEAD launched on FREF rising
    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            valid_seen <= 1'b0;
            early_seen <= 1'b0;
            late_seen <= 1'b0;
            lead <= 6'd32;
        end else begin
            valid_seen <= done;
            early_seen <= early;
            late_seen <= late;
            lead <= base;
        end
    end

    // at SEARCH_PHI the encoder's feed-forward adds nothing; the search starts one CKR edge after the release
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            seen <= 1'b0;
        end else begin
            started <= 1'b1;
            seen <= seen || searching;
        end
    end

    lead_search search (
        .clk(ckr),
        .rst_n(rst_n),
        .load(1'b0),
        .start(!started),
        .reading(reading),
        .step(step),
        .searching(searching)
    );

    lead_servo control (
        .clk(ckr),
        .rst_n(rst_n),
        .load(1'b0),
        .preset(6'd0),
        .margin(4'd4),
        .start(!started),
        .searching(searching),
        .step(step),
        .track(1'b0),
        .fast(1'b0),
        .gentle(1'b0),
        .result(valid_seen || early_seen || late_seen),
        .early(early_seen),
        .late(late_seen),
        .base(base),
        .reading(reading)
    );

endmodule
