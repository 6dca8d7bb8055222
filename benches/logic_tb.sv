`timescale 1ps/1fs

package logic_tb_pkg;

  localparam real F_REF = 250.0e6;
  localparam real T_REF = 4000.0;

  // oscillator and TDC of the model, shared by every case
  localparam real F_BAND0 = 2.0e9;
  localparam real BAND_PITCH = 0.0216;
  localparam real FINE_LSB = 7.0e-5;
  localparam real LSB_IN = 2.5;
  localparam real C0_CU = 1024.0;
  localparam integer LEAD_PRESET = 32;
  localparam real LEAD_STEP = 60.0;
  localparam real RESET_SHARE = 4.0;

  // loop gain products for 8 MHz with one cycle of latency
  localparam real ALPHA_L = 0.14;
  localparam real RHO_L = 0.002;

  // bench limits, in reference cycles
  localparam integer LOCK_LIMIT = 250;
  localparam integer RELOCK_LIMIT = 1250;
  localparam integer HOLD_CYCLES = 400;
  localparam integer RUN_LIMIT = 12000;
  localparam integer COLD_LIMIT = 750;

  // calibration step of 0.3% of f and its expected code change at this model's loop gain, 4 fraction bits
  localparam integer CAL_STEP = 43;
  localparam integer CAL_EXPECT = 77;

  // LEAD feed-forward that cancels the model's reset share over NR, in codes over one full phi
  function automatic integer lead_slope();
    lead_slope = $rtoi($floor(-64.0 * RESET_SHARE / LEAD_STEP + 0.5));
  endfunction

  function automatic integer fcw_code(input real fcw);
    fcw_code = $rtoi($floor(fcw * 65536.0 + 0.5));
  endfunction

  function automatic real fcw_value(input integer code);
    fcw_value = code / 65536.0;
  endfunction

  function automatic real band_centre(input integer band);
    band_centre = F_BAND0 * $exp(band * $ln(1.0 + BAND_PITCH));
  endfunction

  function automatic integer band_for(input real frequency);
    band_for = $rtoi($floor($ln(frequency / F_BAND0) / $ln(1.0 + BAND_PITCH) + 0.5));
  endfunction

  function automatic integer fine_for(input real frequency, input integer band);
    fine_for = $rtoi($floor(512.0 + (frequency / band_centre(band) - 1.0) / FINE_LSB + 0.5));
  endfunction

  // the same for an oscillator of another base frequency and fine step
  function automatic integer band_near(input real frequency, input real base);
    band_near = $rtoi($floor($ln(frequency / base) / $ln(1.0 + BAND_PITCH) + 0.5));
  endfunction

  function automatic integer fine_near(input real frequency, input integer band, input real base, input real lsb);
    real centre;
    centre = base * $exp(band * $ln(1.0 + BAND_PITCH));
    fine_near = $rtoi($floor(512.0 + (frequency / centre - 1.0) / lsb + 0.5));
  endfunction

  // base frequency that puts the centre of the band nearest to frequency * ratio exactly there
  function automatic real base_for(input real frequency, input real ratio);
    real centre;
    centre = frequency * ratio;
    base_for = centre / $exp(band_for(centre) * $ln(1.0 + BAND_PITCH));
  endfunction

  // TDC code change for one FINE code held one reference cycle
  function automatic real loop_gain();
    loop_gain = FINE_LSB * T_REF / LSB_IN;
  endfunction

  // filter gains in FINE codes per TDC LSB, alpha with 12 and rho with 16 fraction bits
  function automatic integer alpha_code();
    alpha_code = $rtoi($floor(ALPHA_L / loop_gain() * 4096.0 + 0.5));
  endfunction

  function automatic integer rho_code();
    rho_code = $rtoi($floor(RHO_L / loop_gain() * 65536.0 + 0.5));
  endfunction

endpackage


module loop_fixture #(
  parameter NAME = "case",
  parameter real FCW = 16.0 + 3.0 / 1024.0,
  parameter integer BAND = -1,
  parameter integer FINE = -1,
  parameter real DCO_BASE = logic_tb_pkg::F_BAND0,
  parameter real DCO_FINE_LSB = logic_tb_pkg::FINE_LSB,
  parameter real TDC_LSB_IN = logic_tb_pkg::LSB_IN,
  parameter integer BAND_SEARCH = 0,
  parameter integer GAIN_CAL = 0,
  parameter integer LEAD_SEARCH = 1,
  parameter integer LEAD = LEAD_PRESET
) ();
  import logic_tb_pkg::*;

  localparam integer FCW_CODE = fcw_code(FCW);
  localparam real FREQUENCY = fcw_value(FCW_CODE) * F_REF;
  localparam integer BAND_PRESET = BAND < 0 ? band_near(FREQUENCY, DCO_BASE) : BAND;
  localparam integer FINE_PRESET = FINE >= 0 ? FINE : fine_near(FREQUENCY, BAND_PRESET, DCO_BASE, DCO_FINE_LSB);

  // loop gain of this model, TDC code change for one FINE code held one reference cycle
  localparam real LOOP_GAIN = DCO_FINE_LSB * T_REF / TDC_LSB_IN;

  logic        por_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [5:0]  reg_addr = 6'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        locked;

  nutap_loop_model #(
    .F_BAND0(DCO_BASE), .BAND_PITCH(BAND_PITCH), .FINE_LSB(DCO_FINE_LSB),
    .START_BAND(BAND_PRESET), .START_FINE(FINE_PRESET), .LSB_OUT(8.0 * TDC_LSB_IN), .C0_CU(C0_CU),
    .LEAD_CENTRE(LEAD_PRESET), .LEAD_STEP(LEAD_STEP), .RESET_SHARE(RESET_SHARE),
    .FCW(FCW_CODE), .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET), .LEAD_PRESET(LEAD), .LEAD_SEARCH(LEAD_SEARCH),
    .LEAD_SLOPE(lead_slope()), .ALPHA(alpha_code()), .RHO(rho_code()), .CAL_STEP(CAL_STEP),
    .CAL_EXPECT(CAL_EXPECT), .BAND_SEARCH(BAND_SEARCH), .GAIN_CAL(GAIN_CAL)
  ) loop (
    .por_n(por_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .locked(locked)
  );

  integer checks = 0;
  integer failures = 0;
  integer edge_index = 0;
  real fcw_now = fcw_value(FCW_CODE);
  real origin = 0.0;
  real expected = 0.0;
  real phase_error = 0.0;
  real trace [0:4095];

  // unwrapped phase error in CKV cycles against the ideal accumulation of FCW
  always @(posedge loop.fref) begin
    edge_index = edge_index + 1;
    if (edge_index == 1)
      origin = loop.dco.phase_now();
    else
      expected = expected + fcw_now;
    phase_error = loop.dco.phase_now() - origin - expected;
  end

  // per-cycle trace with +trace, taken after FREF with the inputs that the next CKR samples
  bit tracing = 1'b0;
  initial tracing = $test$plusargs("trace");

  always @(posedge loop.fref)
    if (tracing)
      #1 $display("trace %0s %0d %0.1f d=%0d valid=%0d range=%0d early=%0d late=%0d locked=%0d rstn=%0d fine=%0d nr=%0d nc=%0d seldly=%0d error_ps=%0.2f phase=%0.4f fire=%0.0f base=%0d search=%0d lead=%0d err=%0d coarse=%0d cnt=%0d step=%0d",
               NAME, edge_index, $realtime / 1000.0, loop.d, loop.valid, loop.range, loop.early, loop.late,
               locked, loop.rstn, loop.fine, loop.nr, loop.nc, loop.seldly, loop.tau.error_in, phase_error,
               loop.tau.first_fire, loop.lead_base, loop.searching, loop.lead, loop.logic_core.error,
               loop.logic_core.coarse, loop.logic_core.count_error, loop.logic_core.step);

  // the LEAD search seen since power-up
  logic searched = 1'b0;
  always @(posedge loop.ckr)
    if (loop.searching === 1'b1)
      searched = 1'b1;

  // band search and calibration seen from power-up, and the RANGE reads taken while calibrating
  realtime band_begin = -1.0;
  realtime band_end = -1.0;
  realtime cal_begin = -1.0;
  realtime cal_end = -1.0;
  integer band_found = -1;
  integer cal_range_cycles = 0;
  integer fine_top = 0;
  integer band_steps = 0;
  integer band_searches = 0;
  always @(posedge loop.logic_core.band_busy)
    band_searches = band_searches + 1;
  always @(posedge loop.ckr) begin
    #1;
    if (loop.logic_core.band_busy === 1'b1 && band_begin < 0.0)
      band_begin = $realtime;
    if (band_begin >= 0.0 && band_end < 0.0 && loop.logic_core.band_busy === 1'b0) begin
      band_end = $realtime;
      band_found = loop.band;
    end
    if (loop.logic_core.calibrating === 1'b1) begin
      if (cal_begin < 0.0)
        cal_begin = $realtime;
      if (loop.range === 1'b1)
        cal_range_cycles = cal_range_cycles + 1;
    end
    if (cal_begin >= 0.0 && cal_end < 0.0 && loop.logic_core.calibrating !== 1'b1)
      cal_end = $realtime;
    if (loop.fine == 1023)
      fine_top = fine_top + 1;
    if (loop.logic_core.band_stepped === 1'b1)
      band_steps = band_steps + 1;
  end

  // calibrated loop gain against this model's, from the scale that the calibration reports
  function automatic real gain_ratio(input integer scale);
    gain_ratio = scale > 0 ? CAL_EXPECT / 16.0 * 4096.0 / scale / CAL_STEP / LOOP_GAIN : -1.0;
  endfunction

  // cycles that are not a clean conversion (EARLY, LATE or no VALID), counted at CKR
  task automatic unclean(input integer count, output integer misses);
    misses = 0;
    repeat (count) begin
      @(posedge loop.ckr);
      if (loop.valid !== 1'b1 || loop.early !== 1'b0 || loop.late !== 1'b0)
        misses = misses + 1;
    end
  endtask

  task automatic check(input bit pass, input string what);
    checks = checks + 1;
    if (!pass) begin
      failures = failures + 1;
      $display("miss %s: %s", NAME, what);
    end
  endtask

  task automatic cycles(input integer count);
    repeat (count) @(posedge loop.fref);
  endtask

  task automatic power_up();
    por_n = 1'b0;
    cycles(4);
    @(negedge loop.fref);
    por_n = 1'b1;
  endtask

  // reference cycles until lock, or -1
  task automatic wait_lock(input integer limit, output integer taken);
    taken = -1;
    for (int i = 1; i <= limit && taken < 0; i++) begin
      @(posedge loop.fref);
      if (locked === 1'b1)
        taken = i;
    end
  endtask

  // CKR cycles until lock is lost, or -1
  task automatic wait_unlock(input integer limit, output integer taken);
    taken = -1;
    for (int i = 1; i <= limit && taken < 0; i++) begin
      @(posedge loop.ckr);
      #1;
      if (locked !== 1'b1)
        taken = i;
    end
  endtask

  task automatic write_register(input logic [5:0] address, input logic [15:0] data);
    @(negedge loop.ckr);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge loop.ckr);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] data);
    @(negedge loop.ckr);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic set_fcw(input real value);
    integer code;
    code = fcw_code(value);
    write_register(6'd2, code[15:0]);
    write_register(6'd1, {11'd0, code[20:16]});
    fcw_now = fcw_value(code);
  endtask

  // Steps the DCO phase so that the next snapshot sees error (ps) at the TAU input. It must be called
  // between a FREF hand-over and the next snapshot, because it reads the codes launched for that snapshot.
  task automatic place_error(input real error);
    real next_edge, period_ckv, x, phi, theta, delta;
    integer index;

    index = loop.reference.cycle;
    while (loop.reference.edge_time(index) <= $realtime)
      index = index + 1;
    next_edge = loop.reference.edge_time(index);
    period_ckv = loop.dco.period();
    x = loop.nc / C0_CU;
    phi = loop.nr / 8.0 + x / (1.0 + x);

    // the captured falling edge sits at a half-integer phase
    theta = loop.dco.phase_now()
            + (next_edge + (11.0 / 8.0 - phi) * period_ckv - error - $realtime) / period_ckv;
    delta = $floor(theta) + 0.5 - theta;
    if (delta > 0.45)
      delta = delta - 1.0;
    loop.dco.shift(delta);
  endtask

  // every cycle locked, valid, in range and near mid-scale
  task automatic hold(input integer count, input string what);
    integer misses, worst;
    misses = 0;
    worst = 0;
    repeat (count) begin
      @(posedge loop.ckr);
      if (locked !== 1'b1 || loop.valid !== 1'b1 || loop.range !== 1'b0)
        misses = misses + 1;
      if (loop.d > 8 + worst || loop.d < 8 - worst)
        worst = loop.d > 8 ? loop.d - 8 : 8 - loop.d;
    end
    check(misses == 0, $sformatf("%s: %0d of %0d cycles unlocked, invalid or out of range", what, misses, count));
    check(worst <= 2, $sformatf("%s: TDC code %0d LSB from mid-scale", what, worst));
  endtask

  // phase moved by no more than tolerance cycles over count reference cycles
  task automatic frequency_check(input integer count, input real tolerance, input string what);
    real start;
    @(posedge loop.fref);
    start = phase_error;
    cycles(count);
    check(phase_error - start < tolerance && start - phase_error < tolerance,
          $sformatf("%s: phase moved %.4f cycles over %0d reference cycles", what, phase_error - start, count));
  endtask

  task automatic record(input integer count);
    for (int i = 0; i < count; i++) begin
      @(posedge loop.fref);
      trace[i] = phase_error;
    end
  endtask

  // half-swings of the recorded error about its settled value that grow after the largest one
  function automatic integer growing_swings(input integer count, input real tolerance);
    real settled, deviation, peak, previous, largest;
    integer sign, last_sign, rises, after_largest;
    settled = 0.0;
    for (int i = count - 32; i < count; i++)
      settled = settled + trace[i] / 32.0;
    rises = 0;
    largest = 0.0;
    previous = 0.0;
    peak = 0.0;
    last_sign = 0;
    after_largest = 0;
    for (int i = 0; i <= count; i++) begin
      deviation = i < count ? trace[i] - settled : 0.0;
      sign = deviation > tolerance ? 1 : deviation < -tolerance ? -1 : 0;
      if (i == count || (sign != 0 && sign != last_sign && last_sign != 0)) begin
        if (peak >= largest) begin
          largest = peak;
          after_largest = 1;
        end else if (after_largest && peak > previous + tolerance) begin
          rises = rises + 1;
        end
        previous = peak;
        peak = 0.0;
      end
      if (sign != 0)
        last_sign = sign;
      if (deviation > peak)
        peak = deviation;
      if (-deviation > peak)
        peak = -deviation;
    end
    growing_swings = rises;
  endfunction

endmodule


module case_preset_lock ();
  import logic_tb_pkg::*;

  loop_fixture #(.NAME("preset_lock")) fixture ();

  logic done = 1'b0;
  real lock_us = -1.0;

  initial begin : script
    integer taken;
    realtime released;

    fixture.power_up();
    released = $realtime;
    wait (fixture.loop.rstn === 1'b1);
    #(500.0);
    fixture.place_error(15.0);

    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no lock within %0d cycles of reset release", LOCK_LIMIT));
    if (taken > 0) begin
      lock_us = ($realtime - released) * 1.0e-6;
      fixture.hold(HOLD_CYCLES, "lock held");
      fixture.frequency_check(256, 0.05, "locked frequency");
    end
    done = 1'b1;
  end
endmodule


module case_latency ();
  import logic_tb_pkg::*;

  loop_fixture #(.NAME("latency")) reference ();
  loop_fixture #(.NAME("latency")) stepped ();

  logic done = 1'b0;
  integer latency = -1;

  initial begin : script
    integer taken, step_edge, first_difference;
    real theta;

    fork
      reference.power_up();
      stepped.power_up();
    join
    stepped.wait_lock(LOCK_LIMIT, taken);
    reference.check(taken > 0, "no lock before the step");
    stepped.cycles(32);

    // a FREF edge well clear of CKV rising edges, so the step leaves CKR and COUNT alone
    step_edge = -1;
    while (step_edge < 0) begin
      @(posedge stepped.loop.fref);
      #(1000.0);
      theta = stepped.loop.dco.phase_now() + (stepped.loop.reference.edge_time(stepped.loop.reference.cycle + 1)
              - $realtime) / stepped.loop.dco.period();
      theta = theta - $floor(theta);
      if (theta > 0.15 && theta < 0.85) begin
        step_edge = stepped.edge_index + 1;
        stepped.loop.dco.shift(0.04);
      end
    end

    // FINE seen at FREF k was launched at CKR k-1
    first_difference = -1;
    while (first_difference < 0 && stepped.edge_index < step_edge + 8) begin
      @(posedge stepped.loop.fref);
      #1;
      if (stepped.loop.fine !== reference.loop.fine)
        first_difference = stepped.edge_index;
      if (stepped.edge_index == step_edge + 1)
        reference.check(stepped.loop.d !== reference.loop.d, "the phase step did not move the TDC code");
    end
    latency = first_difference < 0 ? -1 : first_difference - 1 - step_edge;
    reference.check(latency == 1, $sformatf("TDC step reached FINE after %0d reference cycles", latency));
    done = 1'b1;
  end
endmodule


module case_valid_loss ();
  import logic_tb_pkg::*;

  loop_fixture #(.NAME("valid_loss")) fixture ();

  logic done = 1'b0;

  initial begin : script
    integer taken, unlocked, reset_low, reset_high;

    fixture.power_up();
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no lock before VALID is forced low");
    fixture.cycles(16);

    @(posedge fixture.loop.fref);
    #1;
    force fixture.loop.logic_core.valid = 1'b0;

    fork
      fixture.wait_unlock(4, unlocked);
      begin
        reset_low = -1;
        reset_high = -1;
        for (int i = 1; i <= 12 && reset_high < 0; i++) begin
          @(posedge fixture.loop.ckr);
          #1;
          if (reset_low < 0 && fixture.loop.rstn === 1'b0)
            reset_low = i;
          if (reset_low > 0 && reset_high < 0 && fixture.loop.rstn === 1'b1)
            reset_high = i;
        end
      end
    join
    fixture.check(unlocked > 0, "lock still asserted 4 cycles after VALID went low");
    fixture.check(reset_low > 0, "rstn_tau not asserted within 12 cycles without VALID");
    fixture.check(reset_high > 0, "rstn_tau not released after its pulse");

    release fixture.loop.logic_core.valid;
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no relock after VALID returned");
    done = 1'b1;
  end
endmodule


module case_integer_step ();
  import logic_tb_pkg::*;

  // a band whose fine range holds both 16.0 and 17.0
  localparam integer BAND = band_for(F_REF * 16.0 * $sqrt(17.0 / 16.0));

  loop_fixture #(.NAME("integer_step"), .FCW(16.0), .BAND(BAND)) fixture ();

  logic done = 1'b0;
  real relock_us = -1.0;

  initial begin : script
    integer taken, unlocked;
    realtime stepped;

    fixture.power_up();
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no lock at FCW 16.0");
    fixture.cycles(16);

    stepped = $realtime;
    fixture.set_fcw(17.0);
    fixture.wait_unlock(16, unlocked);
    fixture.check(unlocked > 0, "lock still asserted 16 cycles after FCW 16.0 to 17.0");
    fixture.wait_lock(RELOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no relock at FCW 17.0 within %0d cycles", RELOCK_LIMIT));
    if (taken > 0) begin
      relock_us = ($realtime - stepped) * 1.0e-6;
      fixture.hold(HOLD_CYCLES, "lock held at 17.0");
      fixture.frequency_check(256, 0.05, "frequency at 17.0");
    end
    done = 1'b1;
  end
endmodule


module case_phase_outside #(
  parameter NAME = "phase_outside",
  parameter real STEP = 0.4
) ();
  import logic_tb_pkg::*;

  loop_fixture #(.NAME(NAME)) fixture ();

  logic done = 1'b0;

  real relock_us = -1.0;

  initial begin : script
    integer taken, unlocked;
    real lock_point;
    realtime stepped;

    fixture.power_up();
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no lock before the phase step");
    fixture.cycles(64);
    lock_point = fixture.phase_error;

    stepped = $realtime;
    fixture.loop.dco.shift(STEP);
    fixture.wait_unlock(16, unlocked);
    fixture.check(unlocked > 0, "lock still asserted 16 cycles after the phase step");
    fixture.wait_lock(RELOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no relock within %0d cycles of the phase step", RELOCK_LIMIT));
    if (taken > 0)
      relock_us = ($realtime - stepped) * 1.0e-6;

    // a slipped cycle would leave a whole period, the slow integral tail leaves a few ps
    fixture.cycles(HOLD_CYCLES);
    fixture.check(fixture.phase_error - lock_point < 0.1 && lock_point - fixture.phase_error < 0.1,
                  $sformatf("settled %.3f CKV cycles from the lock point", fixture.phase_error - lock_point));
    done = 1'b1;
  end
endmodule


module case_frequency_step #(
  parameter NAME = "frequency_step",
  parameter real STEP = 0.02
) ();
  import logic_tb_pkg::*;

  // mid-range FINE of a band whose channel keeps its integer part through both steps
  localparam integer BAND = 34;
  localparam real FCW = band_centre(BAND) / F_REF;
  localparam integer WINDOW = 1024;

  loop_fixture #(.NAME(NAME), .FCW(FCW), .BAND(BAND)) fixture ();

  logic done = 1'b0;
  real relock_us = -1.0;

  initial begin : script
    integer taken, unlocked, rises;
    realtime stepped;

    fixture.power_up();
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no lock before the step");
    fixture.cycles(16);

    stepped = $realtime;
    fixture.set_fcw(FCW * (1.0 + STEP));
    fork
      fixture.record(WINDOW);
      begin
        fixture.wait_unlock(16, unlocked);
        fixture.check(unlocked > 0, "lock still asserted 16 cycles after the step");
        fixture.wait_lock(RELOCK_LIMIT, taken);
        if (taken > 0)
          relock_us = ($realtime - stepped) * 1.0e-6;
      end
    join
    fixture.check(relock_us > 0.0, $sformatf("no relock within %0d cycles", RELOCK_LIMIT));
    rises = fixture.growing_swings(WINDOW, 0.02);
    fixture.check(rises == 0, $sformatf("phase error envelope grew %0d times after its peak", rises));
    fixture.hold(HOLD_CYCLES, "lock held after the step");
    done = 1'b1;
  end
endmodule


module case_handover #(
  parameter NAME = "handover",
  parameter real FCW = 12.4375
) ();
  import logic_tb_pkg::*;

  loop_fixture #(.NAME(NAME), .FCW(FCW)) fixture ();

  logic done = 1'b0;

  initial begin : script
    integer taken, misses, races;

    fixture.power_up();
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no lock at FCW %.4f within %0d cycles", FCW, LOCK_LIMIT));
    fixture.check(fixture.searched, "the LEAD search did not run before acquisition");
    fixture.cycles(16);

    // every 16-cycle pattern of phi repeated 16 times
    races = fixture.loop.tau.races;
    fixture.unclean(256, misses);
    fixture.check(misses == 0, $sformatf("%0d of 256 cycles EARLY, LATE or invalid after the search", misses));
    fixture.check(fixture.loop.tau.races == races,
                  $sformatf("%0d codes changed while the tau used them", fixture.loop.tau.races - races));
    done = 1'b1;
  end
endmodule


module case_early_forced ();
  import logic_tb_pkg::*;

  localparam integer FORCED = 16;

  loop_fixture #(.NAME("early_forced")) fixture ();

  logic done = 1'b0;
  integer base_drop = -1;

  initial begin : script
    integer taken, fine_moves, integ_moves, rises, seen;
    integer fine_before, integ_before, base_before, base_last;

    fixture.power_up();
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no lock before EARLY is forced");
    fixture.cycles(16);

    // forced on the tau pin after one capture, released after the sixteenth forced capture
    @(posedge fixture.loop.fref);
    #1;
    force fixture.loop.early_tau = 1'b1;
    @(posedge fixture.loop.ckr);
    #1;
    fine_before = fixture.loop.fine;
    integ_before = fixture.loop.logic_core.integ_code;
    base_before = fixture.loop.lead_base;
    base_last = base_before;
    fine_moves = 0;
    integ_moves = 0;
    rises = 0;
    seen = 0;
    for (int i = 0; i < FORCED; i++) begin
      @(posedge fixture.loop.ckr);
      #1;
      seen = seen + (fixture.loop.early === 1'b1);
      fine_moves = fine_moves + (fixture.loop.fine !== fine_before);
      integ_moves = integ_moves + (fixture.loop.logic_core.integ_code !== integ_before);
      rises = rises + (fixture.loop.lead_base > base_last);
      base_last = fixture.loop.lead_base;
    end
    release fixture.loop.early_tau;
    base_drop = base_before - base_last;

    fixture.check(seen == FORCED, $sformatf("EARLY captured on %0d of %0d cycles", seen, FORCED));
    fixture.check(fine_moves == 0, $sformatf("FINE moved on %0d EARLY cycles", fine_moves));
    fixture.check(integ_moves == 0, $sformatf("the integrator moved on %0d EARLY cycles", integ_moves));
    fixture.check(rises == 0 && base_last < base_before,
                  $sformatf("LEAD base went from %0d to %0d with %0d rises", base_before, base_last, rises));
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no relock after EARLY was released");
    done = 1'b1;
  end
endmodule


module case_watchdog ();
  import logic_tb_pkg::*;

  loop_fixture #(.NAME("watchdog")) fixture ();

  logic done = 1'b0;
  integer unlocked = -1;
  integer reset_at = -1;

  initial begin : script
    integer taken;

    fixture.power_up();
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no lock before DONE is lost");
    fixture.cycles(16);

    // DONE held low at the tau pin, so the next capture is the first without VALID
    @(posedge fixture.loop.fref);
    #1;
    force fixture.loop.done = 1'b0;
    @(posedge fixture.loop.fref);
    #1;
    fixture.check(fixture.loop.valid === 1'b0, "VALID still set after DONE was lost");

    // CKR edges counted from the first that reads VALID low
    reset_at = -1;
    unlocked = -1;
    for (int i = 1; i <= 8; i++) begin
      @(posedge fixture.loop.ckr);
      #1;
      if (reset_at < 0 && fixture.loop.rstn === 1'b0)
        reset_at = i;
      if (unlocked < 0 && fixture.loop.locked !== 1'b1)
        unlocked = i;
    end
    fixture.check(unlocked > 0 && unlocked <= 4, $sformatf("lock dropped %0d cycles after VALID was lost", unlocked));
    fixture.check(reset_at > 0 && reset_at <= 2, $sformatf("tau and tdc reset %0d cycles after VALID was lost", reset_at));

    release fixture.loop.done;
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, "no relock after DONE returned");
    done = 1'b1;
  end
endmodule


module case_cold_start ();
  import logic_tb_pkg::*;

  // FCW 12.0 with the centre of the nearest band 0.2% above the target
  localparam real FCW = 12.0;
  localparam real BASE = base_for(FCW * F_REF, 1.002);
  localparam integer TARGET_BAND = band_near(FCW * F_REF, BASE);

  loop_fixture #(.NAME("cold_start"), .FCW(FCW), .BAND(32), .FINE(512), .DCO_BASE(BASE), .BAND_SEARCH(1),
                 .GAIN_CAL(1)) fixture ();

  logic done = 1'b0;
  real cold_us = -1.0;
  real band_us = -1.0;
  real cal_us = -1.0;
  real ratio = -1.0;

  initial begin : script
    integer taken;
    realtime released;

    fixture.power_up();
    released = $realtime;
    fixture.wait_lock(COLD_LIMIT, taken);
    fixture.check(fixture.band_end > 0.0, "the band search did not finish");
    fixture.check(fixture.band_found == TARGET_BAND,
                  $sformatf("band search ended on band %0d, not %0d", fixture.band_found, TARGET_BAND));
    fixture.check(fixture.searched, "the LEAD search did not run");
    fixture.check(taken > 0, $sformatf("no lock within %0d cycles of reset release", COLD_LIMIT));
    if (fixture.band_end > 0.0)
      band_us = (fixture.band_end - released) * 1.0e-6;
    if (fixture.cal_end > 0.0)
      cal_us = (fixture.cal_end - fixture.cal_begin) * 1.0e-6;
    ratio = fixture.gain_ratio(fixture.loop.logic_core.cal_result);
    fixture.check(fixture.loop.logic_core.cal_status[1] === 1'b1, "the loop gain was not calibrated");
    fixture.check(ratio > 0.95 && ratio < 1.05, $sformatf("calibrated loop gain %.3f of the model's", ratio));
    if (taken > 0) begin
      cold_us = ($realtime - released) * 1.0e-6;
      fixture.hold(HOLD_CYCLES, "lock held");
      fixture.frequency_check(256, 0.05, "locked frequency");
    end
    done = 1'b1;
  end
endmodule


module case_calibration #(
  parameter NAME = "calibration",
  parameter real GAIN = 1.0
) ();
  import logic_tb_pkg::*;

  loop_fixture #(.NAME(NAME), .TDC_LSB_IN(LSB_IN / GAIN), .GAIN_CAL(1)) fixture ();

  logic done = 1'b0;
  real ratio = -1.0;
  real cal_us = -1.0;

  initial begin : script
    integer taken, expected_alpha, expected_rho;
    logic [15:0] status, scale, alpha_used, rho_used;

    fixture.power_up();
    fixture.wait_lock(COLD_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no lock within %0d cycles of reset release", COLD_LIMIT));
    fixture.read_register(6'd35, status);
    fixture.read_register(6'd34, scale);
    fixture.read_register(6'd37, alpha_used);
    fixture.read_register(6'd38, rho_used);
    if (fixture.cal_end > 0.0)
      cal_us = (fixture.cal_end - fixture.cal_begin) * 1.0e-6;

    fixture.check(status[1:0] == 2'b11, $sformatf("calibration status 0x%04h, not finished and in use", status));
    fixture.check(status[13:8] >= 24, $sformatf("%0d of 32 reads kept", status[13:8]));
    fixture.check(fixture.cal_range_cycles == 0,
                  $sformatf("RANGE set on %0d cycles of the calibration", fixture.cal_range_cycles));
    ratio = fixture.gain_ratio(scale);
    fixture.check(ratio > 0.95 && ratio < 1.05, $sformatf("calibrated loop gain %.3f of the model's", ratio));
    expected_alpha = (alpha_code() * scale) >> 12;
    expected_rho = (rho_code() * scale) >> 12;
    fixture.check(alpha_used == expected_alpha && rho_used == expected_rho,
                  $sformatf("gains in use %0d and %0d, not %0d and %0d", alpha_used, rho_used, expected_alpha,
                            expected_rho));
    if (taken > 0) begin
      fixture.hold(HOLD_CYCLES, "lock held after calibration");
      fixture.frequency_check(256, 0.05, "locked frequency");
    end
    done = 1'b1;
  end
endmodule


module case_cal_fails ();
  import logic_tb_pkg::*;

  // a TDC gain of 0.25 of nominal, far below the window of 1/3 to 2
  localparam real GAIN = 0.25;

  loop_fixture #(.NAME("cal_fails"), .TDC_LSB_IN(LSB_IN / GAIN), .GAIN_CAL(1)) fixture ();

  logic done = 1'b0;
  real ratio = -1.0;

  initial begin : script
    integer taken;
    logic [15:0] status, scale, alpha_used, rho_used;

    fixture.power_up();
    fixture.wait_lock(RELOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no lock within %0d cycles with the default gains", RELOCK_LIMIT));
    fixture.read_register(6'd35, status);
    fixture.read_register(6'd34, scale);
    fixture.read_register(6'd37, alpha_used);
    fixture.read_register(6'd38, rho_used);
    ratio = fixture.gain_ratio(scale);

    fixture.check(status[0] === 1'b1 && status[1] === 1'b0 && status[2] === 1'b1,
                  $sformatf("calibration status 0x%04h, not finished and out of window", status));
    fixture.check(scale > 12288, $sformatf("reported scale %0d is not below the window", scale));
    fixture.check(alpha_used == alpha_code() && rho_used == rho_code(),
                  $sformatf("gains in use %0d and %0d, not the defaults %0d and %0d", alpha_used, rho_used,
                            alpha_code(), rho_code()));
    fixture.check(fixture.loop.logic_core.status[14] === 1'b1, "the status register does not show the failure");
    if (taken > 0)
      fixture.hold(HOLD_CYCLES, "lock held with the default gains");
    done = 1'b1;
  end
endmodule


module case_rail_step ();
  import logic_tb_pkg::*;

  // the narrowest fine range allowed (5.1% of f) and the target 1% above a band centre, so that a
  // further 2% step runs FINE into its top rail
  localparam real FCW = 16.5;
  localparam real LSB = 5.0e-5;
  localparam real BASE = base_for(FCW * F_REF, 1.0 / 1.01);
  localparam integer TARGET_BAND = band_near(FCW * F_REF / 1.01, BASE);

  loop_fixture #(.NAME("rail_step"), .FCW(FCW), .BAND(32), .FINE(512), .DCO_BASE(BASE), .DCO_FINE_LSB(LSB),
                 .BAND_SEARCH(1), .GAIN_CAL(1)) fixture ();

  logic done = 1'b0;
  real relock_us = -1.0;

  initial begin : script
    integer taken, unlocked, top_before;
    realtime stepped;

    fixture.power_up();
    fixture.wait_lock(COLD_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no lock within %0d cycles of reset release", COLD_LIMIT));
    fixture.check(fixture.loop.band == TARGET_BAND,
                  $sformatf("locked in band %0d, not %0d", fixture.loop.band, TARGET_BAND));
    fixture.cycles(16);

    stepped = $realtime;
    top_before = fixture.fine_top;
    fixture.set_fcw(FCW * 1.02);
    fixture.wait_unlock(16, unlocked);
    fixture.check(unlocked > 0, "lock still asserted 16 cycles after the step");
    fixture.wait_lock(RELOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no relock within %0d cycles", RELOCK_LIMIT));
    fixture.check(fixture.fine_top - top_before >= 16, "FINE did not sit at its top rail");
    fixture.check(fixture.loop.band == TARGET_BAND + 1 && fixture.band_steps == 1,
                  $sformatf("relocked in band %0d after %0d steps, not band %0d after one", fixture.loop.band,
                            fixture.band_steps, TARGET_BAND + 1));
    if (taken > 0) begin
      relock_us = ($realtime - stepped) * 1.0e-6;
      fixture.hold(HOLD_CYCLES, "lock held after the band step");
      fixture.frequency_check(256, 0.05, "frequency after the band step");
    end
    done = 1'b1;
  end
endmodule


module case_lead_preset ();
  import logic_tb_pkg::*;

  // a start from preset codes with the LEAD search off, as the transistor run starts
  localparam integer LEAD = LEAD_PRESET - 2;

  loop_fixture #(.NAME("lead_preset"), .LEAD_SEARCH(0), .LEAD(LEAD)) fixture ();

  logic done = 1'b0;

  initial begin : script
    integer taken, moved;

    fixture.power_up();
    wait (fixture.loop.rstn === 1'b1);
    moved = 0;
    repeat (8) begin
      @(posedge fixture.loop.ckr);
      #1;
      moved = moved + (fixture.loop.lead_base != LEAD);
    end
    fixture.check(moved == 0, $sformatf("LEAD base left its preset of %0d on %0d of the first 8 cycles", LEAD, moved));
    fixture.check(!fixture.searched, "the LEAD search ran although it is switched off");
    fixture.wait_lock(LOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no lock within %0d cycles from the LEAD preset", LOCK_LIMIT));
    done = 1'b1;
  end
endmodule


module case_channel_change ();
  import logic_tb_pkg::*;

  loop_fixture #(.NAME("channel_change"), .FCW(16.0), .BAND(32), .FINE(512), .BAND_SEARCH(1), .GAIN_CAL(1))
    fixture ();

  logic done = 1'b0;
  real relock_us = -1.0;
  real cold_us = -1.0;

  initial begin : script
    integer taken, unlocked;
    realtime stepped, released;

    fixture.power_up();
    released = $realtime;
    fixture.wait_lock(COLD_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no lock at FCW 16.0 within %0d cycles of reset release", COLD_LIMIT));
    if (taken > 0)
      cold_us = ($realtime - released) * 1.0e-6;
    fixture.cycles(16);

    // FCW 16.0 to 17.0 is beyond the fine range of one band, so the band search runs again
    stepped = $realtime;
    fixture.set_fcw(17.0);
    fixture.wait_unlock(16, unlocked);
    fixture.check(unlocked > 0, "lock still asserted 16 cycles after FCW 16.0 to 17.0");
    fixture.wait_lock(RELOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no relock at FCW 17.0 within %0d cycles", RELOCK_LIMIT));
    fixture.check(fixture.band_searches == 2, $sformatf("%0d band searches, not 2", fixture.band_searches));
    fixture.check(fixture.loop.band == band_for(17.0 * F_REF),
                  $sformatf("relocked in band %0d, not %0d", fixture.loop.band, band_for(17.0 * F_REF)));
    if (taken > 0) begin
      relock_us = ($realtime - stepped) * 1.0e-6;
      fixture.hold(HOLD_CYCLES, "lock held at 17.0");
      fixture.frequency_check(256, 0.05, "frequency at 17.0");
    end
    done = 1'b1;
  end
endmodule


module case_fcw_write #(
  parameter NAME = "fcw_fraction_first",
  parameter real FCW = 16.0 + 3.0 / 1024.0,
  parameter real TARGET = (16.0 + 3.0 / 1024.0) * 0.98,
  parameter ORDER = "fraction_first",
  parameter integer SEARCHES = 1
) ();
  import logic_tb_pkg::*;

  localparam integer FROM = fcw_code(FCW);
  localparam integer TO = fcw_code(TARGET);
  localparam integer WATCH = 64;

  loop_fixture #(.NAME(NAME), .FCW(FCW), .BAND(32), .FINE(512), .BAND_SEARCH(1), .GAIN_CAL(1)) fixture ();

  logic done = 1'b0;
  real relock_us = -1.0;

  // FCW in use at every CKR edge from the first write, against the old and the new word
  logic watching = 1'b0;
  integer watched = 0;
  integer taken_at = -1;
  integer partial = 0;
  always @(posedge fixture.loop.ckr) begin
    #1;
    if (watching && watched < WATCH) begin
      watched = watched + 1;
      if (fixture.loop.logic_core.fcw == 21'(TO)) begin
        if (taken_at < 0)
          taken_at = watched;
      end else if (fixture.loop.logic_core.fcw != 21'(FROM) || taken_at >= 0) begin
        partial = partial + 1;
      end
    end
  end

  initial begin : script
    integer taken, unlocked;
    realtime stepped;

    fixture.power_up();
    fixture.wait_lock(COLD_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no lock at FCW %.4f within %0d cycles of reset release", FCW, COLD_LIMIT));
    fixture.cycles(16);

    stepped = $realtime;
    watching = 1'b1;
    case (ORDER)
      "fraction_first":
        fixture.set_fcw(TARGET);
      "integer_first": begin
        fixture.write_register(6'd1, {11'd0, TO[20:16]});
        fixture.write_register(6'd2, TO[15:0]);
      end
      default:
        fixture.write_register(6'd1, {11'd0, TO[20:16]});
    endcase
    fixture.fcw_now = fcw_value(TO);
    fixture.wait_unlock(WATCH, unlocked);
    fixture.check(unlocked > 0, $sformatf("lock still asserted %0d cycles after the FCW write", WATCH));
    fixture.wait_lock(RELOCK_LIMIT, taken);
    fixture.check(taken > 0, $sformatf("no relock at FCW %.4f within %0d cycles", TARGET, RELOCK_LIMIT));
    if (taken > 0)
      relock_us = ($realtime - stepped) * 1.0e-6;
    wait (watched == WATCH);
    fixture.check(taken_at > 0, $sformatf("FCW %.4f not in use within %0d cycles of the first write", TARGET, WATCH));
    fixture.check(partial == 0, $sformatf("%0d cycles ran on an FCW neither %.4f nor %.4f", partial, FCW, TARGET));
    fixture.check(fixture.band_searches == SEARCHES,
                  $sformatf("%0d band searches, not %0d", fixture.band_searches, SEARCHES));
    if (taken > 0) begin
      fixture.hold(HOLD_CYCLES, $sformatf("lock held at %.4f", TARGET));
      fixture.frequency_check(256, 0.05, $sformatf("frequency at %.4f", TARGET));
    end
    done = 1'b1;
  end
endmodule


module logic_tb;
  import logic_tb_pkg::*;

  case_preset_lock preset_lock ();
  case_latency latency ();
  case_valid_loss valid_loss ();
  case_integer_step integer_step ();
  case_phase_outside #(.NAME("phase_outside_ahead"), .STEP(0.4)) phase_ahead ();
  case_phase_outside #(.NAME("phase_outside_behind"), .STEP(-0.4)) phase_behind ();
  case_frequency_step #(.NAME("frequency_step_up"), .STEP(0.02)) step_up ();
  case_frequency_step #(.NAME("frequency_step_down"), .STEP(-0.02)) step_down ();
  case_handover #(.NAME("handover_fcw_12_4375"), .FCW(12.4375)) handover_low ();
  case_handover #(.NAME("handover_fcw_19_75"), .FCW(19.75)) handover_high ();
  case_early_forced early_forced ();
  case_watchdog watchdog ();
  case_cold_start cold_start ();
  case_calibration #(.NAME("calibration_tt"), .GAIN(1.0)) calibration_tt ();
  case_calibration #(.NAME("calibration_ff"), .GAIN(1.46)) calibration_ff ();
  case_cal_fails cal_fails ();
  case_rail_step rail_step ();
  case_lead_preset lead_preset ();
  case_channel_change channel_change ();

  // 2% down from 16 + 3/1024 across FCW 16.0 in both write orders, and a write of the integer part alone
  case_fcw_write #(.NAME("fcw_fraction_first"), .ORDER("fraction_first")) fcw_fraction_first ();
  case_fcw_write #(.NAME("fcw_integer_first"), .ORDER("integer_first")) fcw_integer_first ();
  case_fcw_write #(.NAME("fcw_integer_alone"), .FCW(16.25), .TARGET(17.25), .ORDER("integer_alone"), .SEARCHES(2))
    fcw_integer_alone ();

  integer total;

  task automatic report(input string name, input logic done, input integer checks, input integer failures);
    integer missed;
    missed = failures + (done ? 0 : 1);
    if (!done)
      $display("miss %s: not finished within %0d reference cycles", name, RUN_LIMIT);
    $display("case %s checks %0d failures %0d", name, checks, missed);
    total = total + missed;
  endtask

  initial begin
    fork
      wait (preset_lock.done && latency.done && valid_loss.done && integer_step.done && phase_ahead.done
            && phase_behind.done && step_up.done && step_down.done && handover_low.done && handover_high.done
            && early_forced.done && watchdog.done && cold_start.done && calibration_tt.done
            && calibration_ff.done && cal_fails.done && rail_step.done && lead_preset.done
            && channel_change.done && fcw_fraction_first.done && fcw_integer_first.done && fcw_integer_alone.done);
      #(RUN_LIMIT * T_REF);
    join_any

    total = 0;
    report("preset_lock", preset_lock.done, preset_lock.fixture.checks, preset_lock.fixture.failures);
    report("latency", latency.done, latency.reference.checks, latency.reference.failures);
    report("valid_loss", valid_loss.done, valid_loss.fixture.checks, valid_loss.fixture.failures);
    report("integer_step", integer_step.done, integer_step.fixture.checks, integer_step.fixture.failures);
    report("phase_outside_ahead", phase_ahead.done, phase_ahead.fixture.checks, phase_ahead.fixture.failures);
    report("phase_outside_behind", phase_behind.done, phase_behind.fixture.checks, phase_behind.fixture.failures);
    report("frequency_step_up", step_up.done, step_up.fixture.checks, step_up.fixture.failures);
    report("frequency_step_down", step_down.done, step_down.fixture.checks, step_down.fixture.failures);
    report("handover_fcw_12_4375", handover_low.done, handover_low.fixture.checks, handover_low.fixture.failures);
    report("handover_fcw_19_75", handover_high.done, handover_high.fixture.checks, handover_high.fixture.failures);
    report("early_forced", early_forced.done, early_forced.fixture.checks, early_forced.fixture.failures);
    report("watchdog", watchdog.done, watchdog.fixture.checks, watchdog.fixture.failures);
    report("cold_start", cold_start.done, cold_start.fixture.checks, cold_start.fixture.failures);
    report("calibration_tt", calibration_tt.done, calibration_tt.fixture.checks, calibration_tt.fixture.failures);
    report("calibration_ff", calibration_ff.done, calibration_ff.fixture.checks, calibration_ff.fixture.failures);
    report("cal_fails", cal_fails.done, cal_fails.fixture.checks, cal_fails.fixture.failures);
    report("rail_step", rail_step.done, rail_step.fixture.checks, rail_step.fixture.failures);
    report("lead_preset", lead_preset.done, lead_preset.fixture.checks, lead_preset.fixture.failures);
    report("channel_change", channel_change.done, channel_change.fixture.checks, channel_change.fixture.failures);
    report("fcw_fraction_first", fcw_fraction_first.done, fcw_fraction_first.fixture.checks,
           fcw_fraction_first.fixture.failures);
    report("fcw_integer_first", fcw_integer_first.done, fcw_integer_first.fixture.checks,
           fcw_integer_first.fixture.failures);
    report("fcw_integer_alone", fcw_integer_alone.done, fcw_integer_alone.fixture.checks,
           fcw_integer_alone.fixture.failures);

    $display("figure lock_us %.4f", preset_lock.lock_us);
    $display("figure integer_relock_us %.4f", integer_step.relock_us);
    $display("figure phase_relock_ahead_us %.4f", phase_ahead.relock_us);
    $display("figure phase_relock_behind_us %.4f", phase_behind.relock_us);
    $display("figure relock_up_us %.4f", step_up.relock_us);
    $display("figure relock_down_us %.4f", step_down.relock_us);
    $display("figure latency_cycles %0d", latency.latency);
    $display("figure early_lead_drop %0d", early_forced.base_drop);
    $display("figure watchdog_unlock_cycles %0d", watchdog.unlocked);
    $display("figure watchdog_reset_cycles %0d", watchdog.reset_at);
    $display("figure cold_start_us %.4f", cold_start.cold_us);
    $display("figure band_search_us %.4f", cold_start.band_us);
    $display("figure calibration_us %.4f", cold_start.cal_us);
    $display("figure cold_start_gain_ratio %.4f", cold_start.ratio);
    $display("figure gain_ratio_tt %.4f", calibration_tt.ratio);
    $display("figure gain_ratio_ff %.4f", calibration_ff.ratio);
    $display("figure gain_ratio_failed %.4f", cal_fails.ratio);
    $display("figure rail_relock_us %.4f", rail_step.relock_us);
    $display("figure channel_relock_us %.4f", channel_change.relock_us);
    $display("figure cold_start_fcw_16_us %.4f", channel_change.cold_us);
    $display("figure fcw_fraction_first_relock_us %.4f", fcw_fraction_first.relock_us);
    $display("figure fcw_integer_first_relock_us %.4f", fcw_integer_first.relock_us);
    $display("figure fcw_integer_alone_relock_us %.4f", fcw_integer_alone.relock_us);
    $display("bench cases 22 failures %0d", total);
    $finish;
  end
endmodule
