`timescale 1ps/1fs

module nutap_counter_model #(
  parameter real CLOCK_TO_Q = 30.0
) (
  input  logic       ckv,
  input  logic       ckr,
  output logic [7:0] count
);

  logic [7:0] edges = 8'd0;

  initial count = 8'd0;

  always @(posedge ckv)
    edges <= edges + 8'd1;

  always @(posedge ckr)
    count <= #(CLOCK_TO_Q) edges;

endmodule
