module tdc_encoder (
    input  logic [14:0] t,
    output logic [3:0]  code
);

    // ones counted, so a bubble moves the code by one at most
    always_comb begin
        code = 4'd0;
        for (int i = 0; i < 15; i++)
            code = code + 4'(t[i]);
    end

endmodule
