`timescale 1ps/1fs

// The model's TAU through the tau bench's phase sweep: phi 0 (NR 0, NC 0, SELDLY 1), LEAD fixed, FREF moved from
// its lock phase by each shift of SHIFT_FILE (a count, then one shift in ps a line). Each FREF edge prints the
// result of the cycle before as the logic captures it: "point index code range early late done".
module tau_phase_bench #(
  parameter real LSB_OUT = 20.0,
  parameter integer LEAD = 32,
  parameter ERROR_FILE = "",
  parameter FLAG_FILE = "",
  parameter SHIFT_FILE = "shifts.txt"
) ();

  localparam real T_CKV = 250.0;
  localparam real T_REF = 16.0 * T_CKV;
  // a lock-phase FREF edge lies 11/8 T before a CKV falling edge; CKV falls at T/2 + k T
  localparam real LOCK = 8.5 * T_CKV - 11.0 / 8.0 * T_CKV;
  localparam integer MOST = 64;

  logic rstn = 1'b0;
  logic ckv = 1'b1;
  logic fref = 1'b0;
  logic [14:0] t;
  logic range, done, early, late;
  real shifts [0:MOST-1];
  integer count = 0;

  nutap_tau_model #(.LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE), .FLAG_FILE(FLAG_FILE)) tau (
    .rstn(rstn), .ckv(ckv), .fref(fref), .nr(3'd0), .nc(8'd0), .seldly(1'b1), .lead(LEAD[5:0]), .t(t),
    .range(range), .done(done), .early(early), .late(late));

  always #(T_CKV / 2.0) ckv = !ckv;

  function automatic integer ones(input logic [14:0] value);
    ones = 0;
    for (int i = 0; i < 15; i++)
      ones = ones + value[i];
  endfunction

  initial begin : sweep
    integer file, found;
    real value;
    file = $fopen(SHIFT_FILE, "r");
    if (file == 0)
      $fatal(1, "tau phase bench: cannot open %0s", SHIFT_FILE);
    found = $fscanf(file, "%d", count);
    if (found != 1 || count < 1 || count > MOST)
      $fatal(1, "tau phase bench: %0s gives no shift count from 1 to %0d", SHIFT_FILE, MOST);
    for (int i = 0; i < count; i++) begin
      found = $fscanf(file, "%f", value);
      if (found != 1 || value <= -T_CKV || value >= T_CKV)
        $fatal(1, "tau phase bench: shift %0d of %0s is missing or beyond a CKV period", i, SHIFT_FILE);
      shifts[i] = value;
    end
    $fclose(file);

    #100 rstn = 1'b1;
    for (int i = 0; i <= count; i++) begin
      #((i + 1) * T_REF + LOCK + (i < count ? shifts[i] : 0.0) - $realtime);
      if (i > 0)
        $display("point %0d code %0d range %0d early %0d late %0d done %0d", i - 1, ones(t), range, early, late,
                 done);
      fref = 1'b1;
      #(T_REF / 2.0) fref = 1'b0;
    end
    $finish;
  end

endmodule
