`timescale 1ps/1fs

module nutap_tau_model #(
  parameter real LSB_OUT = 20.0,
  parameter real OFFSET = 0.0,
  parameter real C0_CU = 1024.0,
  parameter real LEAD_STEP = 60.0,
  parameter integer LEAD_CENTRE = 32,
  parameter real RESET_SHARE = 4.0,
  parameter real NOISE = 0.0,
  parameter integer SEED = 2,
  parameter ERROR_FILE = "",
  parameter FLAG_FILE = ""
) (
  input  logic        rstn,
  input  logic        ckv,
  input  logic        fref,
  input  logic [2:0]  nr,
  input  logic [7:0]  nc,
  input  logic        seldly,
  input  logic [5:0]  lead,
  output logic [14:0] t,
  output logic        range,
  output logic        done,
  output logic        early,
  output logic        late
);

  // cycle phases, ps; EARLY and LATE show this long after the lead-in
  localparam real T_RESET = 200.0;
  localparam real T_LEADIN = 450.0;
  localparam real T_CONVERT = 150.0;
  localparam real EARLY_LIMIT = 100.0;
  localparam real LATE_LIMIT = 450.0;
  // a cycle that costs the next one holds the TAU this long past the next FREF
  localparam real LOST_HOLD = 50.0;
  localparam real NEVER = 1.0e6;
  localparam real TDC_SPAN = 16.0 * LSB_OUT;
  // the samplers clear this long after fref, past the hold time of the capture flops
  localparam real SAMPLER_HOLD = 30.0;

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

  function automatic logic [2:0] known3(input logic [2:0] value);
    known3 = $isunknown(value) ? 3'd0 : value;
  endfunction

  function automatic logic [7:0] known8(input logic [7:0] value);
    known8 = $isunknown(value) ? 8'd0 : value;
  endfunction

  // error of the transistor TAU over phi, in % of T_CKV, from a sweep of its bench
  localparam integer TABLE_SIZE = 64;
  real table_phi [0:TABLE_SIZE-1];
  real table_error [0:TABLE_SIZE-1];
  integer table_points = 0;

  initial begin : load_table
    integer file, count, found;
    real phi_read, error_read;
    if (ERROR_FILE != "") begin
      file = $fopen(ERROR_FILE, "r");
      if (file == 0)
        $fatal(1, "tau model: cannot open the error table %0s", ERROR_FILE);
      found = $fscanf(file, "%d", count);
      if (found != 1 || count < 2 || count > TABLE_SIZE)
        $fatal(1, "tau model: the error table %0s gives no point count from 2 to %0d", ERROR_FILE, TABLE_SIZE);
      for (int i = 0; i < count; i++) begin
        found = $fscanf(file, "%f %f", phi_read, error_read);
        if (found != 2 || phi_read < 0.0 || phi_read >= 1.0 || (i > 0 && phi_read <= table_phi[i - 1]))
          $fatal(1, "tau model: point %0d of the error table %0s is missing or out of order", i, ERROR_FILE);
        table_phi[i] = phi_read;
        table_error[i] = error_read;
      end
      $fclose(file);
      table_points = count;
    end
  end

  // linear between the points, wrapping from the last phi to the first
  function automatic real table_at(input real phi_now);
    real low_phi, high_phi, low_error, high_error, span;
    integer upper;
    if (table_points == 0)
      return 0.0;
    upper = 0;
    while (upper < table_points && table_phi[upper] <= phi_now)
      upper = upper + 1;
    if (upper == 0 || upper == table_points) begin
      low_phi = table_phi[table_points - 1] - (upper == 0 ? 1.0 : 0.0);
      high_phi = table_phi[0] + (upper == 0 ? 0.0 : 1.0);
      low_error = table_error[table_points - 1];
      high_error = table_error[0];
    end else begin
      low_phi = table_phi[upper - 1];
      high_phi = table_phi[upper];
      low_error = table_error[upper - 1];
      high_error = table_error[upper];
    end
    span = high_phi - low_phi;
    return low_error + (high_error - low_error) * (phi_now - low_phi) / span;
  endfunction

  // Flags against the phase error at the input (ps), fitted to the TAU's phase sweep at LEAD lead_fit: EARLY
  // above early_high or below early_low, LATE above late_high or below late_low, and the next cycle lost above
  // lost_high or below lost_low. Each LEAD code from lead_fit moves the firing by LEAD_STEP at the output, so
  // LEAD_STEP / 8 at the input: EARLY towards zero error and LATE and the lost cycle away from it as LEAD rises.
  // The snapshot takes the first CKV falling edge snapshot_delay after FREF (after T/2 more with SELDLY), and
  // offset (ps) adds to the output, whose gain over the input error is gain. Without FLAG_FILE no cycle is flagged
  // or lost and the gain is 8.
  real lead_fit = 0.0;
  real early_high = NEVER;
  real late_high = NEVER;
  real lost_high = NEVER;
  real early_low = -NEVER;
  real late_low = -NEVER;
  real lost_low = -NEVER;
  real snapshot_delay = 0.0;
  real fit_offset = 0.0;
  real gain = 8.0;

  initial begin : load_flags
    integer file, found;
    if (FLAG_FILE != "") begin
      file = $fopen(FLAG_FILE, "r");
      if (file == 0)
        $fatal(1, "tau model: cannot open the flag fit %0s", FLAG_FILE);
      found = $fscanf(file, "%f %f %f %f %f %f %f %f %f %f", lead_fit, early_high, late_high, lost_high, early_low,
                      late_low, lost_low, snapshot_delay, fit_offset, gain);
      if (found != 10 || gain <= 0.0)
        $fatal(1, "tau model: the flag fit %0s does not hold 10 numbers with a positive gain", FLAG_FILE);
      $fclose(file);
    end
  end

  real period = 250.0;
  real last_rise = 0.0;
  real fref_period = 4000.0;
  real fref_last = 0.0;
  integer edge_count = 0;
  integer seed = SEED;

  // a reset or restart cancels the work in flight by moving the generation on
  integer generation = 0;
  real ready_at = 1.0e30;
  real busy_until = 0.0;

  // codes taken by the last pre-discharge
  logic [2:0] nr_work = 3'd0;
  logic [7:0] nc_work = 8'd0;

  // codes read from the pins at the moment each is used, and changes of a code while in use
  integer races = 0;
  integer snapshots = 0;
  integer early_cycles = 0;
  integer late_cycles = 0;
  integer unfinished = 0;

  // last snapshot, for the testbench
  real phi = 0.0;
  real dt_s = 0.0;
  real error_in = 0.0;
  real dt_out = 0.0;
  real first_fire = 0.0;
  integer code = 8;
  integer lead_used = 0;

  initial begin
    t = 15'h00ff;
    range = 1'b0;
    done = 1'b0;
    early = 1'b0;
    late = 1'b0;
  end

  always @(posedge ckv) begin
    if (last_rise > 0.0)
      period = $realtime - last_rise;
    last_rise = $realtime;
  end

  // NR and NC are read at the start of the pre-discharge and must hold to its end
  task automatic precharge(input real start, input integer owner);
    logic [2:0] nr_start;
    logic [7:0] nc_start;
    #(start - $realtime);
    if (owner == generation) begin
      nr_start = known3(nr);
      nc_start = known8(nc);
      #(pre_discharge(period));
      if (owner == generation) begin
        if (known3(nr) !== nr_start || known8(nc) !== nc_start)
          races = races + 1;
        nr_work = nr_start;
        nc_work = nc_start;
      end
    end
  endtask

  task automatic begin_reset(input real from);
    ready_at = from + T_RESET + pre_discharge(period);
    fork
      precharge(from + T_RESET, generation);
    join_none
  endtask

  always @(rstn) begin
    generation = generation + 1;
    done = 1'b0;
    early = 1'b0;
    late = 1'b0;
    busy_until = 0.0;
    if (rstn === 1'b1)
      begin_reset($realtime);
    else
      ready_at = 1.0e30;
  end

  // flags of the cycle before are captured at this edge, then cleared
  task automatic clear_flags(input integer owner_edge);
    #(SAMPLER_HOLD);
    if (edge_count == owner_edge) begin
      done = 1'b0;
      early = 1'b0;
      late = 1'b0;
    end
  endtask

  always @(posedge fref) begin
    if (fref_last > 0.0)
      fref_period = $realtime - fref_last;
    fref_last = $realtime;
    edge_count = edge_count + 1;
    fork
      clear_flags(edge_count);
    join_none

    // an edge that finds the pre-discharge unfinished restarts the reset
    if (rstn === 1'b1 && $realtime >= busy_until) begin
      if ($realtime >= ready_at) begin
        busy_until = 1.0e30;
        ready_at = 1.0e30;
        fork
          convert($realtime, edge_count, generation);
        join_none
      end else begin
        generation = generation + 1;
        begin_reset($realtime);
      end
    end
  end

  // a flag or result is shown only while no later fref has passed
  task automatic show(input real moment, input integer owner_edge, input integer owner, input integer which);
    #(moment - $realtime);
    if (owner == generation && edge_count == owner_edge) begin
      case (which)
        0: early = 1'b1;
        1: late = 1'b1;
        default: begin
          t = (15'h7fff >> (15 - code));
          range = code == 0 || code == 15;
          done = 1'b1;
        end
      endcase
    end else if (which == 2) begin
      unfinished = unfinished + 1;
    end
  endtask

  // snapshot, time amplification and conversion
  task automatic convert(input real reference_edge, input integer edge_index, input integer owner);
    real period_ckv, x, noise, fire_p, fire_n, spread, leadin_end, done_at, wait_ps, moved;
    logic select;
    logic [5:0] lead_start;
    logic is_early, is_late, is_lost;

    period_ckv = period;
    select = seldly === 1'b1;
    wait_ps = (select ? period_ckv / 2.0 : 0.0) + snapshot_delay;
    if (wait_ps > 0.0)
      #(wait_ps);
    if ((seldly === 1'b1) !== select)
      races = races + 1;
    @(negedge ckv);
    if (owner != generation)
      return;

    // snapshot
    snapshots = snapshots + 1;
    dt_s = $realtime - reference_edge;
    x = nc_work / C0_CU;
    phi = nr_work / 8.0 + x / (1.0 + x);
    noise = NOISE > 0.0 ? NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    error_in = (11.0 / 8.0 - phi) * period_ckv - dt_s + noise + table_at(phi) / 100.0 * period_ckv;
    dt_out = gain * error_in + OFFSET + fit_offset;

    // lead-in, LEAD read at its start and held to its end
    lead_start = $isunknown(lead) ? 6'd0 : lead;
    lead_used = lead_start;
    leadin_end = $realtime + T_LEADIN;
    // with a flag fit, the fitted LEAD fires where LEAD_CENTRE does, so that the firing time alone costs no cycle
    fire_p = 8.0 * (HEADROOM - consumption(period_ckv, nr_work, nc_work))
             - (lead_start - (FLAG_FILE != "" ? lead_fit - LEAD_CENTRE : 0.0)) * LEAD_STEP;
    fire_n = fire_p + dt_out;
    first_fire = fire_p < fire_n ? fire_p : fire_n;
    moved = (lead_start - lead_fit) * LEAD_STEP / 8.0;
    is_early = error_in > early_high - moved || error_in < early_low + moved;
    is_late = error_in > late_high + moved || error_in < late_low - moved;
    is_lost = error_in > lost_high + moved || error_in < lost_low - moved;
    early_cycles = early_cycles + is_early;
    late_cycles = late_cycles + is_late;

    // a slicer that fires in the lead-in sees no time gain, so the code collapses
    code = clip(8 + nearest((is_early ? dt_out / gain : dt_out) / LSB_OUT));

    // the TDC raises DONE at its second edge or at the end of its line
    spread = dt_out < 0.0 ? -dt_out : dt_out;
    if (spread > TDC_SPAN)
      spread = TDC_SPAN;
    done_at = leadin_end + (first_fire > 0.0 ? first_fire : 0.0) + spread + T_CONVERT;
    busy_until = is_lost ? reference_edge + fref_period + LOST_HOLD : done_at;

    fork
      if (is_early)
        show(leadin_end + EARLY_LIMIT, edge_index, owner, 0);
      if (is_late)
        show(leadin_end + LATE_LIMIT, edge_index, owner, 1);
      show(done_at, edge_index, owner, 2);
    join_none

    #(T_LEADIN);
    if (owner != generation)
      return;
    if (lead !== lead_start)
      races = races + 1;

    #(busy_until - $realtime);
    if (owner == generation)
      begin_reset(busy_until);
  endtask

endmodule
