module lead_search (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       load,
    input  logic       start,
    input  logic       reading,

    output logic [4:0] step,
    output logic       searching
);

    // successive approximation over five readings, steps 16 to 1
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
            if (step == 5'd1)
                searching <= 1'b0;
            else
                step <= step >> 1;
        end
    end

endmodule
