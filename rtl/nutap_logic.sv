module nutap_logic #(
    parameter int unsigned FCW = 1048768,
    parameter int unsigned BAND_PRESET = 32,
    parameter int unsigned FINE_PRESET = 512,
    parameter int unsigned INTEG_PRESET = FINE_PRESET * 64,
    parameter int unsigned LEAD_PRESET = 32,
    parameter int LEAD_SLOPE = 0,
    parameter int unsigned LEAD_MARGIN = 4,
    parameter int unsigned PHASE_PRESET = 0,
    parameter int unsigned LEAD_SEARCH = 1,
    parameter int unsigned BAND_SEARCH = 1,
    parameter int unsigned GAIN_CAL = 1,
    parameter int unsigned START_HOLD_CYCLES = 4,
    // One set for a loop gain of 0.25 TDC LSB per FINE code and reference cycle. ALPHA and RHO give 8 MHz
    // there, and the 19-code step (0.3% of f) then reads 4.75 LSB, CAL_EXPECT with 4 fraction bits.
    parameter int unsigned ALPHA = 2294,
    parameter int unsigned RHO = 524,
    parameter int unsigned CAL_STEP = 19,
    parameter int unsigned CAL_EXPECT = 76,
    parameter int unsigned C0_CU = 1024,
    parameter int unsigned TDC_PER_CKV = 100,
    parameter logic [127:0] NC_TABLE = '0
) (
    input  logic        ckr,
    input  logic        fref,
    input  logic        por_n,

    input  logic [14:0] t,
    input  logic        range,
    input  logic        done,
    input  logic        early,
    input  logic        late,
    input  logic [7:0]  count,

    input  logic        reg_we,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        rstn_tau,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [2:0]  nr,
    output logic [7:0]  nc,
    output logic        seldly,
    output logic [5:0]  lead,
    output logic        locked
);

    logic [1:0] reset_sync;
    logic rst_n;

    logic hold;
    logic restart;
    logic search_enable;
    logic band_enable;
    logic cal_enable;
    logic [20:0] fcw;
    logic [5:0] band_preset;
    logic [9:0] fine_preset;
    logic [15:0] integ_preset;
    logic [5:0] lead_preset;
    logic signed [7:0] lead_slope;
    logic [3:0] lead_margin;
    logic [15:0] alpha;
    logic [15:0] rho;
    logic [15:0] c0_cu;
    logic [8:0] tdc_per_ckv;
    logic [9:0] cal_step;
    logic [7:0] cal_expect;
    logic [15:0][7:0] nc_table;
    logic [15:0] status;

    logic [14:0] t_captured;
    logic range_captured;
    logic valid;
    logic early_captured;
    logic late_captured;
    logic [3:0] d;
    logic early_above;
    logic range_read;
    logic [3:0] d_read;

    logic load_presets;
    logic running;
    logic acquire;
    logic accept;
    logic [1:0] state_code;
    logic [5:0] lead_base;
    logic searching;
    logic [15:0] phase;
    logic acquired;
    logic [5:0] band_code;
    logic band_start;
    logic band_busy;
    logic band_stepped;
    logic centre;
    logic calibrating;
    logic cal_start;
    logic cal_abort;
    logic cal_done;
    logic cal_hold;
    logic signed [10:0] cal_offset;
    logic lock_enable;
    logic lock_shown;
    logic lock_found;
    logic steady;
    logic pulling;
    logic [15:0] alpha_used;
    logic [15:0] rho_used;
    logic [15:0] cal_result;
    logic [15:0] cal_status;
    logic signed [15:0] cal_sum;

    logic signed [15:0] error;
    logic update;
    logic coarse;
    logic count_error;
    logic far;
    logic signed [15:0] coarse_error;
    logic measuring;
    logic window_first;
    logic step;
    logic signed [31:0] frequency_step;
    // the tdc code as the filter reads it, from the counter path (a slip down a cell turns code 15 to 0)
    logic [3:0] d_filter;

    logic [9:0] fine_code;
    logic [15:0] integ_code;

    logic [2:0] nr_next;
    logic [7:0] nc_next;
    logic seldly_code;
    logic [5:0] lead_next;
    logic [5:0] lead_code;

    // por released on ckr
    always_ff @(posedge ckr or negedge por_n) begin
        if (!por_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n = reset_sync[1];

    assign status = {1'b0, cal_status[0] && !cal_status[1], cal_status[1], calibrating, band_busy, searching, hold,
                     late_captured, early_captured, valid, range_captured, count_error, coarse, state_code, locked};

    regs #(
        .FCW(FCW),
        .BAND_PRESET(BAND_PRESET),
        .FINE_PRESET(FINE_PRESET),
        .INTEG_PRESET(INTEG_PRESET),
        .LEAD_PRESET(LEAD_PRESET),
        .LEAD_SLOPE(LEAD_SLOPE),
        .LEAD_MARGIN(LEAD_MARGIN),
        .LEAD_SEARCH(LEAD_SEARCH),
        .BAND_SEARCH(BAND_SEARCH),
        .GAIN_CAL(GAIN_CAL),
        .ALPHA(ALPHA),
        .RHO(RHO),
        .C0_CU(C0_CU),
        .TDC_PER_CKV(TDC_PER_CKV),
        .CAL_STEP(CAL_STEP),
        .CAL_EXPECT(CAL_EXPECT),
        .NC_TABLE(NC_TABLE)
    ) registers (
        .clk(ckr),
        .rst_n(rst_n),
        .we(reg_we),
        .addr(reg_addr),
        .wdata(reg_wdata),
        .rdata(reg_rdata),
        .hold(hold),
        .restart(restart),
        .search_enable(search_enable),
        .band_enable(band_enable),
        .cal_enable(cal_enable),
        .fcw(fcw),
        .band_preset(band_preset),
        .fine_preset(fine_preset),
        .integ_preset(integ_preset),
        .lead_preset(lead_preset),
        .lead_slope(lead_slope),
        .lead_margin(lead_margin),
        .alpha(alpha),
        .rho(rho),
        .c0_cu(c0_cu),
        .tdc_per_ckv(tdc_per_ckv),
        .cal_step(cal_step),
        .cal_expect(cal_expect),
        .nc_table(nc_table),
        .status(status),
        .fine(fine_code),
        .error(error),
        .integrator(integ_code),
        .cal_result(cal_result),
        .cal_status(cal_status),
        .cal_sum(cal_sum),
        .alpha_used(alpha_used),
        .rho_used(rho_used),
        .band(band_code),
        .lead_base(lead_base)
    );

    handover #(
        .LEAD_PRESET(LEAD_PRESET)
    ) exchange (
        .fref(fref),
        .rst_n(rst_n),
        .nr_next(nr_next),
        .nc_next(nc_next),
        .lead_next(lead_next),
        .t_in(t),
        .range_in(range),
        .done_in(done),
        .early_in(early),
        .late_in(late),
        .nr(nr),
        .nc(nc),
        .lead(lead_code),
        .t(t_captured),
        .range(range_captured),
        .valid(valid),
        .early(early_captured),
        .late(late_captured)
    );

    tdc_encoder thermometer (
        .t(t_captured),
        .code(d)
    );

    // an early cycle taken while the phase lies above the TDC's range reads as the TDC saturated high
    assign range_read = range_captured || early_above;
    assign d_read = early_above ? 4'd15 : d;

    sequencer #(
        .LEAD_PRESET(LEAD_PRESET),
        .START_HOLD_CYCLES(START_HOLD_CYCLES)
    ) control (
        .clk(ckr),
        .rst_n(rst_n),
        .restart(restart),
        .search_enable(search_enable),
        .band_enable(band_enable),
        .cal_enable(cal_enable),
        .fcw(fcw),
        .valid(valid),
        .early(early_captured),
        .late(late_captured),
        .saturated_high(range_read && d_filter[3]),
        .locked(lock_found),
        .steady(steady),
        .pulling(pulling),
        .count_error(count_error),
        .lead_preset(lead_preset),
        .lead_margin(lead_margin),
        .band_busy(band_busy),
        .band_stepped(band_stepped),
        .cal_done(cal_done),
        .rstn_tau(rstn_tau),
        .load_presets(load_presets),
        .running(running),
        .acquire(acquire),
        .accept(accept),
        .early_above(early_above),
        .band_start(band_start),
        .centre(centre),
        .calibrating(calibrating),
        .cal_start(cal_start),
        .cal_abort(cal_abort),
        .lock_enable(lock_enable),
        .lock_shown(lock_shown),
        .lead_base(lead_base),
        .searching(searching),
        .state_code(state_code)
    );

    band_search #(
        .BAND_PRESET(BAND_PRESET)
    ) band_finder (
        .clk(ckr),
        .rst_n(rst_n),
        .load(load_presets),
        .preset(band_preset),
        .start(band_start),
        .fcw(fcw),
        .count(count),
        .track(running && band_enable && !calibrating),
        .fine(fine_code),
        .band(band_code),
        .searching(band_busy),
        .stepped(band_stepped)
    );

    gain_cal calibration (
        .clk(ckr),
        .rst_n(rst_n),
        .start(cal_start),
        .abort(cal_abort),
        .step(cal_step),
        .expect_code(cal_expect),
        .alpha(alpha),
        .rho(rho),
        .accept(accept),
        .range(range_captured),
        .d(d),
        .hold(cal_hold),
        .offset(cal_offset),
        .done(cal_done),
        .alpha_used(alpha_used),
        .rho_used(rho_used),
        .result(cal_result),
        .status(cal_status),
        .sum(cal_sum)
    );

    // a band step or a new band search starts the counter reference again
    counter_path counter (
        .clk(ckr),
        .rst_n(rst_n),
        .running(running),
        .load_presets(load_presets || centre),
        .recentre(acquired),
        .measure(acquire && !hold),
        .fcw(fcw),
        .tdc_per_ckv(tdc_per_ckv),
        .rho(rho_used),
        .phase(phase),
        .count(count),
        .accept(accept),
        .range(range_read),
        .d(d_read),
        .error(error),
        .update(update),
        .coarse(coarse),
        .count_error(count_error),
        .far(far),
        .coarse_error(coarse_error),
        .measuring(measuring),
        .window_first(window_first),
        .step(step),
        .frequency_step(frequency_step),
        .code_read(d_filter)
    );

    loop_filter #(
        .FINE_PRESET(FINE_PRESET),
        .INTEG_PRESET(INTEG_PRESET)
    ) filter (
        .clk(ckr),
        .rst_n(rst_n),
        .load_presets(load_presets),
        .fine_preset(fine_preset),
        .integ_preset(integ_preset),
        .running(running),
        .hold(hold),
        .alpha(alpha_used),
        .rho(rho_used),
        .acquire(acquire),
        .centre(centre),
        .cal_active(calibrating),
        .cal_hold(cal_hold),
        .cal_offset(cal_offset),
        .accept(accept),
        .range(range_read),
        .code(d_filter),
        .count_error(count_error),
        .far(far),
        .coarse_error(coarse_error),
        .measuring(measuring),
        .window_first(window_first),
        .step(step),
        .frequency_step(frequency_step),
        .fine(fine_code),
        .integ_code(integ_code),
        .pulling(pulling)
    );

    rc_encoder #(
        .PHASE_PRESET(16'(PHASE_PRESET))
    ) encoder (
        .clk(ckr),
        .rst_n(rst_n),
        .fcw_frac(fcw[15:0]),
        .c0_cu(c0_cu),
        .nc_table(nc_table),
        .lead_base(lead_base),
        .lead_slope(lead_slope),
        .phase(phase),
        .nr(nr_next),
        .nc(nc_next),
        .seldly(seldly_code),
        .lead(lead_next)
    );

    lock_detect lock (
        .clk(ckr),
        .rst_n(rst_n),
        .running(lock_enable),
        .accept(accept),
        .range(range_read),
        .count_error(count_error),
        .d(d_read),
        .locked(lock_found),
        .acquired(acquired),
        .steady(steady)
    );

    // Show the reset codes while the reset is asserted. Two-state simulators see no reset edge at time
    // zero, so the flops hold zeros until the first clock edge and the oscillator would start from band 0.
    assign locked = lock_found && lock_shown;
    assign band = rst_n ? band_code : 6'(BAND_PRESET);
    assign fine = rst_n ? fine_code : 10'(FINE_PRESET);
    assign lead = rst_n ? lead_code : 6'(LEAD_PRESET);
    assign seldly = rst_n ? seldly_code : 1'b1;

endmodule
