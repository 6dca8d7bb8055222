`timescale 1ps/1fs

module step_bench #(
  parameter real F_BAND0 = 2.0e9,
  parameter real BAND_PITCH = 0.0216,
  parameter real FINE_LSB = 7.0e-5,
  parameter real START_PHASE = 0.0,
  parameter real LSB_OUT = 20.0,
  parameter real TAU_OFFSET = 0.0,
  parameter integer LEAD_CENTRE = 32,
  parameter ERROR_FILE = "",
  parameter int unsigned FCW = 1048768,
  parameter int unsigned BAND_PRESET = 32,
  parameter int unsigned FINE_PRESET = 512,
  parameter int unsigned INTEG_PRESET = FINE_PRESET * 64,
  parameter int unsigned LEAD_PRESET = 32,
  parameter int LEAD_SLOPE = -16,
  parameter int unsigned LEAD_SEARCH = 1,
  parameter int unsigned START_HOLD_CYCLES = 1,
  parameter int unsigned ALPHA = 2294,
  parameter int unsigned RHO = 524,
  parameter integer CYCLES = 56,
  parameter real POR_RELEASE = 1600.0,
  parameter real ROW_MARGIN = 2600.0
) ();

  logic        por_n = 1'b1;
  logic [15:0] reg_rdata;
  logic        locked;

  // the band stays at its preset, so the gain calibration and band search are off as in the loop bench
  nutap_loop_model #(
    .F_BAND0(F_BAND0), .BAND_PITCH(BAND_PITCH), .FINE_LSB(FINE_LSB), .START_BAND(BAND_PRESET),
    .START_FINE(FINE_PRESET), .START_PHASE(START_PHASE), .LSB_OUT(LSB_OUT), .TAU_OFFSET(TAU_OFFSET),
    .ERROR_FILE(ERROR_FILE), .LEAD_CENTRE(LEAD_CENTRE), .FCW(FCW), .BAND_PRESET(BAND_PRESET),
    .FINE_PRESET(FINE_PRESET), .INTEG_PRESET(INTEG_PRESET), .LEAD_PRESET(LEAD_PRESET), .LEAD_SLOPE(LEAD_SLOPE),
    .LEAD_SEARCH(LEAD_SEARCH), .START_HOLD_CYCLES(START_HOLD_CYCLES), .BAND_SEARCH(0), .GAIN_CAL(0),
    .ALPHA(ALPHA), .RHO(RHO)
  ) loop (
    .por_n(por_n), .reg_we(1'b0), .reg_addr(6'd11), .reg_wdata(16'd0), .reg_rdata(reg_rdata), .locked(locked)
  );

  // trace in the co-simulation's format, sampled at CKR rising and written at CKR falling
  integer trace_file, edge_file;
  integer cycle = 0;
  logic [3:0] sampled_d;
  logic sampled_range, sampled_valid, sampled_early, sampled_late;
  logic [7:0] sampled_count;
  logic signed [15:0] sampled_error;
  logic [15:0] sampled_status;

  initial begin
    trace_file = $fopen("logic_trace.csv", "w");
    edge_file = $fopen("loop_edges.txt", "w");
    $fdisplay(trace_file, "cycle,d,range,valid,early,late,count,band,fine,nr,nc,seldly,lead,lead_base,searching,",
              "locked,error,integrator,rstn,status");
  end

  always @(posedge loop.ckr) begin
    cycle <= cycle + 1;
    sampled_d <= loop.d;
    sampled_range <= loop.range;
    sampled_valid <= loop.valid;
    sampled_early <= loop.early;
    sampled_late <= loop.late;
    sampled_count <= loop.count;
    sampled_error <= loop.logic_core.update ? loop.logic_core.error : 16'sd0;
    sampled_status <= reg_rdata;
  end

  always @(negedge loop.ckr)
    if (cycle > 0)
      $fdisplay(trace_file, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d",
                cycle, sampled_d, sampled_range, sampled_valid, sampled_early, sampled_late, sampled_count,
                loop.band, loop.fine, loop.nr, loop.nc, loop.seldly, loop.lead, loop.lead_base, loop.searching,
                locked, sampled_error, loop.logic_core.integ_code, loop.rstn, sampled_status);

  // FREF edge, the next CKV falling edge and the CKV period, in ps
  always @(posedge loop.fref) begin : reference_edge
    real fref_time;
    fref_time = $realtime;
    @(negedge loop.ckv);
    $fdisplay(edge_file, "%.4f %.4f %.6f", fref_time, $realtime, loop.dco.period());
  end

  // a falling edge on por_n clears the reset synchronizer, which starts unknown in this simulator
  initial begin
    #1 por_n = 1'b0;
    #(POR_RELEASE - 1.0);
    por_n = 1'b1;
    repeat (CYCLES) @(posedge loop.fref);
    #(ROW_MARGIN);
    $fclose(trace_file);
    $fclose(edge_file);
    $display("step bench cycles %0d", cycle);
    $finish;
  end

endmodule
