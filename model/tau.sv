`timescale 1ps/1fs

module nutap_tau_model #(
  parameter real LSB_OUT = 20.0,
  parameter real OFFSET = 0.0,
  parameter real C0_CU = 1024.0,
  parameter real LEAD_STEP = 60.0,
  parameter integer LEAD_CENTRE = 32,
  parameter real RESET_SHARE = 1.0,
  parameter real NOISE = 0.0,
  parameter integer SEED = 2
) (
  input  logic       rstn,
  input  logic       ckv,
  input  logic       fref,
  input  logic [2:0] nr,
  input  logic [7:0] nc,
  input  logic       seldly,
  input  logic [5:0] lead,
  output logic [3:0] d,
  output logic       range,
  output logic       valid,
  output logic       par,
  output logic       early,
  output logic       late
);

  // cycle phases, ps
  localparam real T_RESET = 200.0;
  localparam real T_LEADIN = 450.0;
  localparam real T_CONVERT = 150.0;
  localparam real EARLY_LIMIT = 100.0;
  localparam real LATE_LIMIT = 450.0;
  localparam real TDC_SPAN = 16.0 * LSB_OUT;

  // common-mode discharge before the lead-in, in snapshot time
  function automatic real consumption(input real period_ckv, input integer nr_code, input integer nc_code);
    consumption = period_ckv / (1.0 + nc_code / C0_CU) + 3.0 / 8.0 * period_ckv + nr_code * RESET_SHARE;
  endfunction

  // register headroom that puts the first firing of LEAD_CENTRE mid-window at 4 GHz, NR = 4, phi_CT = 1/16
  localparam real HEADROOM = (0.5 * (EARLY_LIMIT + LATE_LIMIT) + LEAD_CENTRE * LEAD_STEP) / 8.0
                             + consumption(250.0, 4, C0_CU / 15.0);

  function automatic real pre_discharge(input real period_ckv);
    pre_discharge = 5.0 * period_ckv + 50.0;
  endfunction

  function automatic integer clip(input integer code);
    clip = code < 0 ? 0 : code > 15 ? 15 : code;
  endfunction

  function automatic integer nearest(input real value);
    nearest = $rtoi($floor(value + 0.5));
  endfunction

  real period = 250.0;
  real last_rise = 0.0;
  integer edge_count = 0;
  integer seed = SEED;

  // the TAU is free for a snapshot from ready_at, and busy until busy_until
  real ready_at = 0.0;
  real busy_until = 0.0;

  logic [2:0] nr_shadow = 3'd0, nr_work = 3'd0;
  logic [7:0] nc_shadow = 8'd0, nc_work = 8'd0;
  logic       seldly_shadow = 1'b0, seldly_work = 1'b0;
  logic [5:0] lead_shadow = 6'd0, lead_work = 6'd0;

  integer     result_edge = -1;
  real        result_at = 0.0;
  logic [3:0] result_d = 4'd8;
  logic       result_early = 1'b0, result_late = 1'b0;

  // last snapshot, for the testbench
  real phi = 0.0;
  real dt_s = 0.0;
  real error_in = 0.0;
  real dt_out = 0.0;
  real first_fire = 0.0;

  event snapshot;
  real snapshot_ref;
  integer snapshot_edge;

  initial begin
    d = 4'd8;
    range = 1'b0;
    valid = 1'b0;
    par = 1'b0;
    early = 1'b0;
    late = 1'b0;
  end

  always @(posedge ckv) begin
    if (last_rise > 0.0)
      period = $realtime - last_rise;
    last_rise = $realtime;
  end

  // held in reset with VALID low, then reset and pre-discharge before the first snapshot
  always @(rstn) begin
    if (rstn !== 1'b1) begin
      valid <= 1'b0;
      result_edge = -1;
      busy_until = 0.0;
    end else begin
      ready_at = $realtime + T_RESET + pre_discharge(period);
    end
  end

  // hand-over on FREF
  always @(posedge fref) begin
    edge_count = edge_count + 1;

    if (rstn === 1'b1) begin
      if (result_edge == edge_count - 1 && result_at <= $realtime) begin
        d <= result_d;
        range <= result_d == 4'd0 || result_d == 4'd15;
        valid <= 1'b1;
        early <= result_early;
        late <= result_late;
      end else begin
        valid <= 1'b0;
      end
      par <= ~edge_count[0];
    end

    nr_work = nr_shadow;
    nc_work = nc_shadow;
    seldly_work = seldly_shadow;
    lead_work = lead_shadow;
    nr_shadow = $isunknown(nr) ? 3'd0 : nr;
    nc_shadow = $isunknown(nc) ? 8'd0 : nc;
    seldly_shadow = seldly === 1'b1;
    lead_shadow = $isunknown(lead) ? 6'd0 : lead;

    // an edge that finds the pre-discharge unfinished restarts the reset
    if (rstn === 1'b1 && $realtime >= busy_until) begin
      if ($realtime >= ready_at) begin
        snapshot_ref = $realtime;
        snapshot_edge = edge_count;
        busy_until = 1.0e30;
        -> snapshot;
      end else begin
        ready_at = $realtime + T_RESET + pre_discharge(period);
      end
    end
  end

  // snapshot, time amplification and conversion
  always @(snapshot) begin : convert
    real reference_edge, period_ckv, x, noise, fire_p, fire_n, spread, done_at;
    integer edge_index, code;
    logic is_early, is_late;

    reference_edge = snapshot_ref;
    edge_index = snapshot_edge;
    period_ckv = period;

    if (seldly_work)
      #(period_ckv / 2.0);
    @(negedge ckv);

    if (rstn === 1'b1) begin
      dt_s = $realtime - reference_edge;
      x = nc_work / C0_CU;
      phi = nr_work / 8.0 + x / (1.0 + x);
      noise = NOISE > 0.0 ? NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
      error_in = (11.0 / 8.0 - phi) * period_ckv - dt_s + noise;
      dt_out = 8.0 * error_in + OFFSET;

      fire_p = 8.0 * (HEADROOM - consumption(period_ckv, nr_work, nc_work)) - lead_work * LEAD_STEP;
      fire_n = fire_p + dt_out;
      first_fire = fire_p < fire_n ? fire_p : fire_n;
      is_early = first_fire < EARLY_LIMIT;
      is_late = first_fire > LATE_LIMIT;

      // a slicer that fires in the lead-in sees no time gain, so the code collapses
      code = clip(8 + nearest((is_early ? dt_out / 8.0 : dt_out) / LSB_OUT));

      // the TDC raises DONE at its second edge or at the end of its line
      spread = dt_out < 0.0 ? -dt_out : dt_out;
      if (spread > TDC_SPAN)
        spread = TDC_SPAN;
      done_at = $realtime + T_LEADIN + (first_fire > 0.0 ? first_fire : 0.0) + spread + T_CONVERT;

      result_edge = edge_index;
      result_at = done_at;
      result_d = code;
      result_early = is_early;
      result_late = is_late;
      busy_until = done_at;
      ready_at = done_at + T_RESET + pre_discharge(period_ckv);
    end
  end

endmodule
