`timescale 1ps/1fs

module nutap_reference_model #(
  parameter real PERIOD = 4000.0,
  parameter real START = 2000.0,
  parameter real CLOCK_TO_Q = 20.0
) (
  input  logic ckv,
  output logic fref,
  output logic ckr
);

  // added to every later edge, in ps
  real offset = 0.0;
  integer cycle = 0;
  logic retimed = 1'b0;

  function automatic real edge_time(input integer index);
    edge_time = START + index * PERIOD + offset;
  endfunction

  task automatic shift(input real ps);
    offset = offset + ps;
  endtask

  task automatic wait_until(input real moment);
    if (moment > $realtime)
      #(moment - $realtime);
  endtask

  initial begin
    fref = 1'b0;
    forever begin
      wait_until(edge_time(cycle));
      fref = 1'b1;
      wait_until(edge_time(cycle) + PERIOD / 2.0);
      fref = 1'b0;
      cycle = cycle + 1;
    end
  end

  // retiming by two CKV rising edges
  initial ckr = 1'b0;
  always @(posedge ckv) begin
    retimed <= fref;
    ckr <= #(CLOCK_TO_Q) retimed;
  end

endmodule
