`timescale 1ps/1fs

module nutap_loop_model #(
  parameter real F_BAND0 = 2.0e9,
  parameter real BAND_PITCH = 0.0216,
  parameter real FINE_LSB = 7.0e-5,
  parameter integer START_BAND = 32,
  parameter integer START_FINE = 512,
  parameter real START_PHASE = 0.0,
  parameter real JITTER = 0.0,
  parameter real LSB_OUT = 20.0,
  parameter real TAU_OFFSET = 0.0,
  parameter real C0_CU = 1024.0,
  parameter real LEAD_STEP = 60.0,
  parameter integer LEAD_CENTRE = 32,
  parameter real RESET_SHARE = 4.0,
  parameter real TAU_NOISE = 0.0,
  parameter integer SEED = 1,
  parameter ERROR_FILE = "",
  parameter FLAG_FILE = "",
  parameter int unsigned FCW = 1048768,
  parameter int unsigned BAND_PRESET = 32,
  parameter int unsigned FINE_PRESET = 512,
  parameter int unsigned INTEG_PRESET = FINE_PRESET * 64,
  parameter int unsigned LEAD_PRESET = 32,
  parameter int LEAD_SLOPE = 0,
  parameter int unsigned LEAD_SEARCH = 1,
  parameter int unsigned START_HOLD_CYCLES = 4,
  parameter int unsigned BAND_SEARCH = 0,
  parameter int unsigned GAIN_CAL = 0,
  parameter int unsigned ALPHA = 2294,
  parameter int unsigned RHO = 524,
  parameter int unsigned CAL_STEP = 19,
  parameter int unsigned CAL_EXPECT = 76
) (
  input  logic        por_n,
  input  logic        reg_we,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        locked
);

  logic        ckv, fref, ckr, rstn;
  logic [14:0] t;
  logic        range_tdc, done, early_tau, late_tau;
  logic [7:0]  count;
  logic [5:0]  band;
  logic [9:0]  fine;
  logic [2:0]  nr;
  logic [7:0]  nc;
  logic        seldly;
  logic [5:0]  lead;

  // the result as the logic captured it at the last FREF
  wire [3:0]   d = logic_core.d;
  wire         valid = logic_core.valid;
  wire         range = logic_core.range_captured;
  wire         early = logic_core.early_captured;
  wire         late = logic_core.late_captured;
  wire         searching = logic_core.searching;
  wire [5:0]   lead_base = logic_core.lead_base;

  nutap_dco_model #(
    .F_BAND0(F_BAND0), .BAND_PITCH(BAND_PITCH), .FINE_LSB(FINE_LSB),
    .START_BAND(START_BAND), .START_FINE(START_FINE), .START_PHASE(START_PHASE),
    .JITTER(JITTER), .SEED(SEED)
  ) dco (.band(band), .fine(fine), .ckv(ckv));

  nutap_reference_model reference (.ckv(ckv), .fref(fref), .ckr(ckr));

  nutap_tau_model #(
    .LSB_OUT(LSB_OUT), .OFFSET(TAU_OFFSET), .C0_CU(C0_CU), .LEAD_STEP(LEAD_STEP),
    .LEAD_CENTRE(LEAD_CENTRE), .RESET_SHARE(RESET_SHARE), .NOISE(TAU_NOISE), .SEED(SEED + 1),
    .ERROR_FILE(ERROR_FILE), .FLAG_FILE(FLAG_FILE)
  ) tau (
    .rstn(rstn), .ckv(ckv), .fref(fref), .nr(nr), .nc(nc), .seldly(seldly), .lead(lead),
    .t(t), .range(range_tdc), .done(done), .early(early_tau), .late(late_tau)
  );

  nutap_counter_model counter (.ckv(ckv), .ckr(ckr), .count(count));

  nutap_logic #(
    .FCW(FCW), .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET), .INTEG_PRESET(INTEG_PRESET),
    .LEAD_PRESET(LEAD_PRESET), .LEAD_SLOPE(LEAD_SLOPE), .LEAD_SEARCH(LEAD_SEARCH), .BAND_SEARCH(BAND_SEARCH),
    .START_HOLD_CYCLES(START_HOLD_CYCLES), .GAIN_CAL(GAIN_CAL), .ALPHA(ALPHA), .RHO(RHO), .CAL_STEP(CAL_STEP),
    .CAL_EXPECT(CAL_EXPECT)
  ) logic_core (
    .ckr(ckr), .fref(fref), .por_n(por_n), .t(t), .range(range_tdc), .done(done), .early(early_tau),
    .late(late_tau), .count(count), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .rstn_tau(rstn), .band(band), .fine(fine), .nr(nr), .nc(nc), .seldly(seldly),
    .lead(lead), .locked(locked)
  );

endmodule
