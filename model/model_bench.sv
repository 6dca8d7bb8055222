`timescale 1ps/1fs

module model_fixture #(
  parameter NAME = "case",
  parameter real FCW = 16.0 + 3.0 / 1024.0,
  parameter real STEP = 0.0,
  parameter real DCO_BASE = 2.0e9,
  parameter real BAND_PITCH = 0.0216,
  parameter real FINE_LSB = 7.0e-5,
  parameter real LSB_OUT = 20.0,
  parameter ERROR_FILE = "",
  parameter FLAG_FILE = "",
  parameter integer RECORD = 0,
  parameter real JITTER = 0.0,
  parameter integer SEED = 1,
  parameter integer LOCK_LIMIT = 2500,
  parameter integer RELOCK_LIMIT = 1250,
  parameter integer HOLD_CYCLES = 256,
  parameter integer SETTLE_CYCLES = 256
) ();

  localparam real T_REF = 4000.0;
  localparam integer LEAD_PRESET = 32;
  localparam real LEAD_STEP = 60.0;
  localparam real RESET_SHARE = 4.0;
  localparam integer FCW_CODE = $rtoi($floor(FCW * 65536.0 + 0.5));
  localparam integer STEP_CODE = $rtoi($floor(FCW * (1.0 + STEP) * 65536.0 + 0.5));
  localparam integer LEAD_SLOPE = $rtoi($floor(-64.0 * RESET_SHARE / LEAD_STEP + 0.5));

  logic        por_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [5:0]  reg_addr = 6'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        locked;

  nutap_loop_model #(
    .F_BAND0(DCO_BASE), .BAND_PITCH(BAND_PITCH), .FINE_LSB(FINE_LSB), .START_BAND(32), .START_FINE(512),
    .JITTER(JITTER), .SEED(SEED), .LSB_OUT(LSB_OUT), .LEAD_CENTRE(LEAD_PRESET), .LEAD_STEP(LEAD_STEP),
    .RESET_SHARE(RESET_SHARE), .ERROR_FILE(ERROR_FILE),
    .FLAG_FILE(FLAG_FILE), .FCW(FCW_CODE), .BAND_PRESET(32), .FINE_PRESET(512),
    .LEAD_PRESET(LEAD_PRESET), .LEAD_SLOPE(LEAD_SLOPE), .LEAD_SEARCH(1), .BAND_SEARCH(1), .GAIN_CAL(1)
  ) loop (
    .por_n(por_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .locked(locked)
  );

  integer checks = 0;
  integer failures = 0;
  integer edge_index = 0;
  real fcw_now = FCW_CODE / 65536.0;
  real origin = 0.0;
  real expected = 0.0;
  real phase_error = 0.0;
  logic done = 1'b0;

  // unwrapped phase error in CKV cycles against the ideal accumulation of FCW
  always @(posedge loop.fref) begin
    edge_index = edge_index + 1;
    if (edge_index == 1)
      origin = loop.dco.phase_now();
    else
      expected = expected + fcw_now;
    phase_error = loop.dco.phase_now() - origin - expected;
  end

  // lock trace, one line a reference cycle
  integer lock_file;
  initial lock_file = $fopen({NAME, "_lock.txt"}, "w");
  always @(posedge loop.fref)
    if (!done)
      #1 if (!done) $fdisplay(lock_file, "%0d %.6f %0d", edge_index, $realtime * 1.0e-6, locked === 1'b1);

  logic searched = 1'b0;
  realtime band_end = -1.0;
  always @(posedge loop.ckr) begin
    #1;
    if (loop.searching === 1'b1)
      searched = 1'b1;
    if (band_end < 0.0 && loop.logic_core.band_busy === 1'b0 && edge_index > 8)
      band_end = $realtime;
  end

  task automatic check(input bit pass, input string what);
    checks = checks + 1;
    if (!pass) begin
      failures = failures + 1;
      $display("miss %0s: %0s", NAME, what);
    end
  endtask

  task automatic cycles(input integer count);
    repeat (count) @(posedge loop.fref);
  endtask

  task automatic wait_lock(input integer limit, output integer taken);
    taken = -1;
    for (int i = 1; i <= limit && taken < 0; i++) begin
      @(posedge loop.fref);
      if (locked === 1'b1)
        taken = i;
    end
  endtask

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

  task automatic hold(input integer count, input string what);
    integer misses;
    misses = 0;
    repeat (count) begin
      @(posedge loop.ckr);
      if (locked !== 1'b1 || loop.valid !== 1'b1 || loop.range !== 1'b0)
        misses = misses + 1;
    end
    check(misses == 0, $sformatf("%0s: %0d of %0d cycles unlocked, invalid or out of range", what, misses, count));
  endtask

  initial begin : script
    integer taken, unlocked, phase_file;
    logic [15:0] status, scale, alpha_used, rho_used, alpha, rho, step, expected;

    cycles(4);
    @(negedge loop.fref);
    por_n = 1'b1;
    $display("event %0s release %.6f", NAME, $realtime * 1.0e-6);

    // cold start
    wait_lock(LOCK_LIMIT, taken);
    check(band_end > 0.0, "the band search did not finish");
    check(searched, "the LEAD search did not run");
    check(taken > 0, $sformatf("no lock within %0d cycles of reset release", LOCK_LIMIT));
    read_register(6'd35, status);
    read_register(6'd34, scale);
    read_register(6'd37, alpha_used);
    read_register(6'd38, rho_used);
    check(status[1:0] == 2'b11, $sformatf("calibration status 0x%04h, not finished and in use", status));
    $display("calibration %0s status %0d scale %0d alpha %0d rho %0d band %0d fine %0d", NAME, status, scale,
             alpha_used, rho_used, loop.band, loop.fine);
    if (taken > 0)
      hold(HOLD_CYCLES, "lock held after cold start");

    // frequency step from mid-range FINE
    if (STEP != 0.0 && taken > 0) begin
      write_register(6'd2, STEP_CODE[15:0]);
      write_register(6'd1, {11'd0, STEP_CODE[20:16]});
      fcw_now = STEP_CODE / 65536.0;
      $display("event %0s step %.6f", NAME, $realtime * 1.0e-6);
      wait_unlock(16, unlocked);
      check(unlocked > 0, "lock still asserted 16 cycles after the step");
      wait_lock(RELOCK_LIMIT, taken);
      check(taken > 0, $sformatf("no relock within %0d cycles of the step", RELOCK_LIMIT));
      if (taken > 0)
        hold(HOLD_CYCLES, "lock held after the step");
    end

    // phase record in lock, one sample a reference cycle
    if (RECORD > 0 && taken > 0) begin
      cycles(SETTLE_CYCLES);
      phase_file = $fopen({NAME, "_phase.txt"}, "w");
      repeat (RECORD) begin
        @(posedge loop.fref);
        #1 $fdisplay(phase_file, "%.12f %0d", phase_error, locked === 1'b1);
      end
      $fclose(phase_file);
    end

    // gains and calibration registers, as reset left them
    read_register(6'd7, alpha);
    read_register(6'd8, rho);
    read_register(6'd32, step);
    read_register(6'd33, expected);
    $display("registers %0s alpha %0d rho %0d step %0d expect %0d", NAME, alpha, rho, step, expected);
    done = 1'b1;
    $fclose(lock_file);
  end

endmodule


module model_bench #(
  parameter real CHANNEL_BASE = 2.0e9,
  parameter real CHANNEL_PITCH = 0.0216,
  parameter real CHANNEL_LSB = 7.0e-5,
  parameter real LOW_UP_BASE = 2.0e9,
  parameter real LOW_UP_PITCH = 0.0216,
  parameter real LOW_UP_LSB = 7.0e-5,
  parameter real LOW_DOWN_BASE = 2.0e9,
  parameter real LOW_DOWN_PITCH = 0.0216,
  parameter real LOW_DOWN_LSB = 7.0e-5,
  parameter real HIGH_UP_BASE = 2.0e9,
  parameter real HIGH_UP_PITCH = 0.0216,
  parameter real HIGH_UP_LSB = 7.0e-5,
  parameter real HIGH_DOWN_BASE = 2.0e9,
  parameter real HIGH_DOWN_PITCH = 0.0216,
  parameter real HIGH_DOWN_LSB = 7.0e-5,
  parameter real START12_BASE = 2.0e9,
  parameter real START12_PITCH = 0.0216,
  parameter real START12_LSB = 7.0e-5,
  parameter real START12_5_BASE = 2.0e9,
  parameter real START12_5_PITCH = 0.0216,
  parameter real START12_5_LSB = 7.0e-5,
  parameter real START13_BASE = 2.0e9,
  parameter real START13_PITCH = 0.0216,
  parameter real START13_LSB = 7.0e-5,
  parameter real START13_5_BASE = 2.0e9,
  parameter real START13_5_PITCH = 0.0216,
  parameter real START13_5_LSB = 7.0e-5,
  parameter real START14_BASE = 2.0e9,
  parameter real START14_PITCH = 0.0216,
  parameter real START14_LSB = 7.0e-5,
  parameter real START14_5_BASE = 2.0e9,
  parameter real START14_5_PITCH = 0.0216,
  parameter real START14_5_LSB = 7.0e-5,
  parameter real START15_BASE = 2.0e9,
  parameter real START15_PITCH = 0.0216,
  parameter real START15_LSB = 7.0e-5,
  parameter real START15_5_BASE = 2.0e9,
  parameter real START15_5_PITCH = 0.0216,
  parameter real START15_5_LSB = 7.0e-5,
  parameter real START16_BASE = 2.0e9,
  parameter real START16_PITCH = 0.0216,
  parameter real START16_LSB = 7.0e-5,
  parameter real START16_5_BASE = 2.0e9,
  parameter real START16_5_PITCH = 0.0216,
  parameter real START16_5_LSB = 7.0e-5,
  parameter real START17_BASE = 2.0e9,
  parameter real START17_PITCH = 0.0216,
  parameter real START17_LSB = 7.0e-5,
  parameter real START17_5_BASE = 2.0e9,
  parameter real START17_5_PITCH = 0.0216,
  parameter real START17_5_LSB = 7.0e-5,
  parameter real START18_BASE = 2.0e9,
  parameter real START18_PITCH = 0.0216,
  parameter real START18_LSB = 7.0e-5,
  parameter real START18_5_BASE = 2.0e9,
  parameter real START18_5_PITCH = 0.0216,
  parameter real START18_5_LSB = 7.0e-5,
  parameter real START19_BASE = 2.0e9,
  parameter real START19_PITCH = 0.0216,
  parameter real START19_LSB = 7.0e-5,
  parameter real START19_5_BASE = 2.0e9,
  parameter real START19_5_PITCH = 0.0216,
  parameter real START19_5_LSB = 7.0e-5,
  parameter real START20_BASE = 2.0e9,
  parameter real START20_PITCH = 0.0216,
  parameter real START20_LSB = 7.0e-5,
  parameter real START12_125_BASE = 2.0e9,
  parameter real START12_125_PITCH = 0.0216,
  parameter real START12_125_LSB = 7.0e-5,
  parameter real START12_75_BASE = 2.0e9,
  parameter real START12_75_PITCH = 0.0216,
  parameter real START12_75_LSB = 7.0e-5,
  parameter real START16_75_BASE = 2.0e9,
  parameter real START16_75_PITCH = 0.0216,
  parameter real START16_75_LSB = 7.0e-5,
  parameter real START12_PLUS3_BASE = 2.0e9,
  parameter real START12_PLUS3_PITCH = 0.0216,
  parameter real START12_PLUS3_LSB = 7.0e-5,
  parameter real START20_LESS3_BASE = 2.0e9,
  parameter real START20_LESS3_PITCH = 0.0216,
  parameter real START20_LESS3_LSB = 7.0e-5,
  parameter real LSB_OUT = 20.0,
  parameter ERROR_FILE = "",
  parameter FLAG_FILE = "",
  parameter integer RECORD = 4096,
  parameter real RING_JITTER = 0.0,
  parameter integer RUN_LIMIT = 12000
) ();

  localparam real T_REF = 4000.0;

  // steps of 2% that end on FCW 12.0 and 20.0 or start there, so that both stay within 3.0 to 5.0 GHz. The
  // ring's white noise is applied to every case but the channel, whose phase record must hold spurs alone.
  model_fixture #(.NAME("channel"), .FCW(16.0 + 3.0 / 1024.0), .DCO_BASE(CHANNEL_BASE), .BAND_PITCH(CHANNEL_PITCH),
                  .FINE_LSB(CHANNEL_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .RECORD(RECORD)) channel ();
  model_fixture #(.NAME("fcw12_up"), .FCW(12.0), .STEP(0.02), .DCO_BASE(LOW_UP_BASE),
                  .BAND_PITCH(LOW_UP_PITCH), .FINE_LSB(LOW_UP_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE),
                  .JITTER(RING_JITTER), .SEED(3)) low_up ();
  model_fixture #(.NAME("fcw12_down"), .FCW(12.0 / 0.98), .STEP(-0.02), .DCO_BASE(LOW_DOWN_BASE),
                  .BAND_PITCH(LOW_DOWN_PITCH), .FINE_LSB(LOW_DOWN_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE),
                  .JITTER(RING_JITTER), .SEED(5)) low_down ();
  model_fixture #(.NAME("fcw20_up"), .FCW(20.0 / 1.02), .STEP(0.02), .DCO_BASE(HIGH_UP_BASE),
                  .BAND_PITCH(HIGH_UP_PITCH), .FINE_LSB(HIGH_UP_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE),
                  .JITTER(RING_JITTER), .SEED(7)) high_up ();
  model_fixture #(.NAME("fcw20_down"), .FCW(20.0), .STEP(-0.02), .DCO_BASE(HIGH_DOWN_BASE),
                  .BAND_PITCH(HIGH_DOWN_PITCH), .FINE_LSB(HIGH_DOWN_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE),
                  .JITTER(RING_JITTER), .SEED(9)) high_down ();

  // steps of 2% either way from the channel, the step down crossing FCW 16.0
  model_fixture #(.NAME("step16_up"), .FCW(16.0 + 3.0 / 1024.0), .STEP(0.02), .DCO_BASE(CHANNEL_BASE),
                  .BAND_PITCH(CHANNEL_PITCH), .FINE_LSB(CHANNEL_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE),
                  .JITTER(RING_JITTER), .SEED(35)) step16_up ();
  model_fixture #(.NAME("step16_down"), .FCW(16.0 + 3.0 / 1024.0), .STEP(-0.02), .DCO_BASE(CHANNEL_BASE),
                  .BAND_PITCH(CHANNEL_PITCH), .FINE_LSB(CHANNEL_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE),
                  .JITTER(RING_JITTER), .SEED(37)) step16_down ();

  // Cold starts over the FCW range, at every half channel, at an eighth and two quarter fractions above whole
  // channels, and 3/1024 inside each end. The bands lie as the dco's period steps put them, so FINE's
  // mid-code falls up to half a band step off each channel.
  model_fixture #(.NAME("start12"), .FCW(12.0), .DCO_BASE(START12_BASE), .BAND_PITCH(START12_PITCH),
                  .FINE_LSB(START12_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(11)) start12 ();
  model_fixture #(.NAME("start12_5"), .FCW(12.5), .DCO_BASE(START12_5_BASE), .BAND_PITCH(START12_5_PITCH),
                  .FINE_LSB(START12_5_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(39)) start12_5 ();
  model_fixture #(.NAME("start13"), .FCW(13.0), .DCO_BASE(START13_BASE), .BAND_PITCH(START13_PITCH),
                  .FINE_LSB(START13_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(13)) start13 ();
  model_fixture #(.NAME("start13_5"), .FCW(13.5), .DCO_BASE(START13_5_BASE), .BAND_PITCH(START13_5_PITCH),
                  .FINE_LSB(START13_5_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(41)) start13_5 ();
  model_fixture #(.NAME("start14"), .FCW(14.0), .DCO_BASE(START14_BASE), .BAND_PITCH(START14_PITCH),
                  .FINE_LSB(START14_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(15)) start14 ();
  model_fixture #(.NAME("start14_5"), .FCW(14.5), .DCO_BASE(START14_5_BASE), .BAND_PITCH(START14_5_PITCH),
                  .FINE_LSB(START14_5_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(43)) start14_5 ();
  model_fixture #(.NAME("start15"), .FCW(15.0), .DCO_BASE(START15_BASE), .BAND_PITCH(START15_PITCH),
                  .FINE_LSB(START15_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(17)) start15 ();
  model_fixture #(.NAME("start15_5"), .FCW(15.5), .DCO_BASE(START15_5_BASE), .BAND_PITCH(START15_5_PITCH),
                  .FINE_LSB(START15_5_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(45)) start15_5 ();
  model_fixture #(.NAME("start16"), .FCW(16.0), .DCO_BASE(START16_BASE), .BAND_PITCH(START16_PITCH),
                  .FINE_LSB(START16_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(19)) start16 ();
  model_fixture #(.NAME("start16_5"), .FCW(16.5), .DCO_BASE(START16_5_BASE), .BAND_PITCH(START16_5_PITCH),
                  .FINE_LSB(START16_5_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(47)) start16_5 ();
  model_fixture #(.NAME("start17"), .FCW(17.0), .DCO_BASE(START17_BASE), .BAND_PITCH(START17_PITCH),
                  .FINE_LSB(START17_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(21)) start17 ();
  model_fixture #(.NAME("start17_5"), .FCW(17.5), .DCO_BASE(START17_5_BASE), .BAND_PITCH(START17_5_PITCH),
                  .FINE_LSB(START17_5_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(49)) start17_5 ();
  model_fixture #(.NAME("start18"), .FCW(18.0), .DCO_BASE(START18_BASE), .BAND_PITCH(START18_PITCH),
                  .FINE_LSB(START18_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(23)) start18 ();
  model_fixture #(.NAME("start18_5"), .FCW(18.5), .DCO_BASE(START18_5_BASE), .BAND_PITCH(START18_5_PITCH),
                  .FINE_LSB(START18_5_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(51)) start18_5 ();
  model_fixture #(.NAME("start19"), .FCW(19.0), .DCO_BASE(START19_BASE), .BAND_PITCH(START19_PITCH),
                  .FINE_LSB(START19_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(25)) start19 ();
  model_fixture #(.NAME("start19_5"), .FCW(19.5), .DCO_BASE(START19_5_BASE), .BAND_PITCH(START19_5_PITCH),
                  .FINE_LSB(START19_5_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(53)) start19_5 ();
  model_fixture #(.NAME("start20"), .FCW(20.0), .DCO_BASE(START20_BASE), .BAND_PITCH(START20_PITCH),
                  .FINE_LSB(START20_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(27)) start20 ();
  model_fixture #(.NAME("start12_125"), .FCW(12.125), .DCO_BASE(START12_125_BASE), .BAND_PITCH(START12_125_PITCH),
                  .FINE_LSB(START12_125_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(33)) start12_125 ();
  model_fixture #(.NAME("start12_75"), .FCW(12.75), .DCO_BASE(START12_75_BASE), .BAND_PITCH(START12_75_PITCH),
                  .FINE_LSB(START12_75_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(29)) start12_75 ();
  model_fixture #(.NAME("start16_75"), .FCW(16.75), .DCO_BASE(START16_75_BASE), .BAND_PITCH(START16_75_PITCH),
                  .FINE_LSB(START16_75_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(31)) start16_75 ();
  model_fixture #(.NAME("start12_plus3"), .FCW(12.0 + 3.0 / 1024.0),
                  .DCO_BASE(START12_PLUS3_BASE), .BAND_PITCH(START12_PLUS3_PITCH),
                  .FINE_LSB(START12_PLUS3_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(55)) start12_plus3 ();
  model_fixture #(.NAME("start20_less3"), .FCW(20.0 - 3.0 / 1024.0),
                  .DCO_BASE(START20_LESS3_BASE), .BAND_PITCH(START20_LESS3_PITCH),
                  .FINE_LSB(START20_LESS3_LSB), .LSB_OUT(LSB_OUT), .ERROR_FILE(ERROR_FILE),
                  .FLAG_FILE(FLAG_FILE), .JITTER(RING_JITTER),
                  .SEED(57)) start20_less3 ();

  integer total;

  task automatic report(input string name, input logic done, input integer checks, input integer failures);
    integer missed;
    missed = failures + (done ? 0 : 1);
    if (!done)
      $display("miss %0s: not finished within %0d reference cycles", name, RUN_LIMIT);
    $display("case %0s checks %0d failures %0d", name, checks, missed);
    total = total + missed;
  endtask

  initial begin
    fork
      wait (channel.done && low_up.done && low_down.done && high_up.done && high_down.done && start12.done &&
            start12_5.done && start13.done && start13_5.done && start14.done && start14_5.done && start15.done &&
            start15_5.done && start16.done && start16_5.done && start17.done && start17_5.done && start18.done &&
            start18_5.done && start19.done && start19_5.done && start20.done && start12_125.done &&
            start12_75.done && start16_75.done && start12_plus3.done && start20_less3.done && step16_up.done &&
            step16_down.done);
      #(RUN_LIMIT * T_REF);
    join_any

    total = 0;
    report("channel", channel.done, channel.checks, channel.failures);
    report("fcw12_up", low_up.done, low_up.checks, low_up.failures);
    report("fcw12_down", low_down.done, low_down.checks, low_down.failures);
    report("fcw20_up", high_up.done, high_up.checks, high_up.failures);
    report("fcw20_down", high_down.done, high_down.checks, high_down.failures);
    report("start12", start12.done, start12.checks, start12.failures);
    report("start12_5", start12_5.done, start12_5.checks, start12_5.failures);
    report("start13", start13.done, start13.checks, start13.failures);
    report("start13_5", start13_5.done, start13_5.checks, start13_5.failures);
    report("start14", start14.done, start14.checks, start14.failures);
    report("start14_5", start14_5.done, start14_5.checks, start14_5.failures);
    report("start15", start15.done, start15.checks, start15.failures);
    report("start15_5", start15_5.done, start15_5.checks, start15_5.failures);
    report("start16", start16.done, start16.checks, start16.failures);
    report("start16_5", start16_5.done, start16_5.checks, start16_5.failures);
    report("start17", start17.done, start17.checks, start17.failures);
    report("start17_5", start17_5.done, start17_5.checks, start17_5.failures);
    report("start18", start18.done, start18.checks, start18.failures);
    report("start18_5", start18_5.done, start18_5.checks, start18_5.failures);
    report("start19", start19.done, start19.checks, start19.failures);
    report("start19_5", start19_5.done, start19_5.checks, start19_5.failures);
    report("start20", start20.done, start20.checks, start20.failures);
    report("start12_125", start12_125.done, start12_125.checks, start12_125.failures);
    report("start12_75", start12_75.done, start12_75.checks, start12_75.failures);
    report("start16_75", start16_75.done, start16_75.checks, start16_75.failures);
    report("start12_plus3", start12_plus3.done, start12_plus3.checks, start12_plus3.failures);
    report("start20_less3", start20_less3.done, start20_less3.checks, start20_less3.failures);
    report("step16_up", step16_up.done, step16_up.checks, step16_up.failures);
    report("step16_down", step16_down.done, step16_down.checks, step16_down.failures);
    $display("bench cases 29 failures %0d", total);
    $finish;
  end

endmodule
