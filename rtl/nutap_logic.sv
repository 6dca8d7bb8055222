module nutap_logic #(
    parameter int unsigned FCW = 1048768,
    parameter int unsigned BAND_PRESET = 32,
    parameter int unsigned FINE_PRESET = 512,
    parameter int unsigned INTEG_PRESET = FINE_PRESET * 64,
    parameter int unsigned LEAD_PRESET = 32,
    parameter int unsigned ALPHA = 2294,
    parameter int unsigned RHO = 524,
    parameter int unsigned C0_CU = 1024,
    parameter int unsigned TDC_PER_CKV = 100,
    parameter logic [127:0] NC_TABLE = '0
) (
    input  logic        ckr,
    input  logic        por_n,

    input  logic [3:0]  d,
    input  logic        range,
    input  logic        valid,
    input  logic        par,
    input  logic [7:0]  count,
    input  logic        early,
    input  logic        late,

    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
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
    logic [20:0] fcw;
    logic [5:0] band_preset;
    logic [9:0] fine_preset;
    logic [15:0] integ_preset;
    logic [5:0] lead_preset;
    logic [15:0] alpha;
    logic [15:0] rho;
    logic [15:0] c0_cu;
    logic [8:0] tdc_per_ckv;
    logic [15:0][7:0] nc_table;
    logic [15:0] status;

    logic load_presets;
    logic running;
    logic acquire;
    logic accept;
    logic [1:0] state_code;
    logic [15:0] phase;
    logic acquired;
    logic [5:0] band_code;

    logic signed [15:0] error;
    logic update;
    logic coarse;
    logic count_error;
    logic measuring;
    logic window_first;
    logic step;
    logic signed [31:0] frequency_step;

    logic [9:0] fine_code;
    logic [15:0] integ_code;

    logic seldly_code;
    logic [5:0] lead_code;

    // por released on ckr
    always_ff @(posedge ckr or negedge por_n) begin
        if (!por_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n = reset_sync[1];

    assign status = {6'd0, hold, late, early, valid, range, count_error, coarse, state_code, locked};

    regs #(
        .FCW(FCW),
        .BAND_PRESET(BAND_PRESET),
        .FINE_PRESET(FINE_PRESET),
        .INTEG_PRESET(INTEG_PRESET),
        .LEAD_PRESET(LEAD_PRESET),
        .ALPHA(ALPHA),
        .RHO(RHO),
        .C0_CU(C0_CU),
        .TDC_PER_CKV(TDC_PER_CKV),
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
        .fcw(fcw),
        .band_preset(band_preset),
        .fine_preset(fine_preset),
        .integ_preset(integ_preset),
        .lead_preset(lead_preset),
        .alpha(alpha),
        .rho(rho),
        .c0_cu(c0_cu),
        .tdc_per_ckv(tdc_per_ckv),
        .nc_table(nc_table),
        .status(status),
        .fine(fine_code),
        .error(error),
        .integrator(integ_code)
    );

    sequencer #(
        .BAND_PRESET(BAND_PRESET)
    ) control (
        .clk(ckr),
        .rst_n(rst_n),
        .restart(restart),
        .valid(valid),
        .par(par),
        .locked(locked),
        .band_preset(band_preset),
        .rstn_tau(rstn_tau),
        .load_presets(load_presets),
        .running(running),
        .acquire(acquire),
        .accept(accept),
        .band(band_code),
        .state_code(state_code)
    );

    counter_path counter (
        .clk(ckr),
        .rst_n(rst_n),
        .running(running),
        .load_presets(load_presets),
        .recentre(acquired),
        .measure(acquire && !hold),
        .fcw(fcw),
        .tdc_per_ckv(tdc_per_ckv),
        .rho(rho),
        .phase(phase),
        .count(count),
        .accept(accept),
        .early(early),
        .range(range),
        .d(d),
        .error(error),
        .update(update),
        .coarse(coarse),
        .count_error(count_error),
        .measuring(measuring),
        .window_first(window_first),
        .step(step),
        .frequency_step(frequency_step)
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
        .hold(hold),
        .alpha(alpha),
        .rho(rho),
        .update(update && running),
        .error(error),
        .measuring(measuring),
        .window_first(window_first),
        .step(step),
        .frequency_step(frequency_step),
        .fine(fine_code),
        .integ_code(integ_code)
    );

    rc_encoder #(
        .LEAD_PRESET(LEAD_PRESET)
    ) encoder (
        .clk(ckr),
        .rst_n(rst_n),
        .fcw_frac(fcw[15:0]),
        .c0_cu(c0_cu),
        .nc_table(nc_table),
        .lead_preset(lead_preset),
        .phase(phase),
        .nr(nr),
        .nc(nc),
        .seldly(seldly_code),
        .lead(lead_code)
    );

    lock_detect lock (
        .clk(ckr),
        .rst_n(rst_n),
        .running(running),
        .accept(accept),
        .early(early),
        .range(range),
        .count_error(count_error),
        .d(d),
        .locked(locked),
        .acquired(acquired)
    );

    // Show the reset codes while the reset is asserted. Two-state simulators see no reset edge at time
    // zero, so the flops hold zeros until the first ckr edge and the oscillator would start from band 0.
    assign band = rst_n ? band_code : 6'(BAND_PRESET);
    assign fine = rst_n ? fine_code : 10'(FINE_PRESET);
    assign lead = rst_n ? lead_code : 6'(LEAD_PRESET);
    assign seldly = rst_n ? seldly_code : 1'b1;

endmodule
