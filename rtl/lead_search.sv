module lead_search (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       load,
    input  logic       start,
    input  logic       reading,
    input  logic       early,
    input  logic       late,

    output logic [4:0] step,
    output logic       searching
);

    // binary search: halve the step after every reading, stop inside the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= 5'd1;
            searching <= 1'b0;
        end else if (start) begin
            step <= 5'd16;
            searching <= 1'b1;
        end else if (load) begin
            step <= 5'd1;
            searching <= 1'b0;
        end else if (reading && searching) begin
            if ((!early && !late) || step == 5'd1) begin
                searching <= 1'b0;
                step <= 5'd1;
            end else begin
                step <= step >> 1;
            end
        end
    end

endmodule
