module nutap_cosim #(
    parameter int unsigned FCW = 1048768,
    parameter int unsigned BAND_PRESET = 32,
    parameter int unsigned FINE_PRESET = 512,
    parameter int unsigned INTEG_PRESET = FINE_PRESET * 64,
    parameter int unsigned LEAD_PRESET = 32,
    parameter int LEAD_SLOPE = 0,
    parameter int unsigned LEAD_MARGIN = 4,
    parameter int unsigned PHASE_PRESET = 0,
    parameter int unsigned LEAD_SEARCH = 1,
    parameter int unsigned BAND_SEARCH = 0,
    parameter int unsigned GAIN_CAL = 0,
    parameter int unsigned START_HOLD_CYCLES = 4,
    parameter int unsigned ALPHA = 2294,
    parameter int unsigned RHO = 524,
    parameter int unsigned C0_CU = 1024,
    parameter int unsigned TDC_PER_CKV = 100,
    parameter logic [127:0] NC_TABLE = '0
) (
    input  logic [29:0] inputs,
    // The 36 output bits are split in two equal halves because the vlnggen shim reads each output
    // with a 32-bit shift. Ports of equal width keep their order in the generated interface.
    output logic [17:0] outputs_upper,
    output logic [17:0] outputs_lower
);

    logic por_n;
    logic ckr;
    logic fref;
    logic [14:0] t;
    logic range;
    logic done;
    logic early;
    logic late;
    logic [7:0] count;
    logic [15:0] status;

    logic rstn_tau;
    logic [5:0] band;
    logic [9:0] fine;
    logic [2:0] nr;
    logic [7:0] nc;
    logic seldly;
    logic [5:0] lead;
    logic locked;

    assign {por_n, ckr, fref, t, range, done, early, late, count} = inputs;
    assign {outputs_upper, outputs_lower} = {rstn_tau, band, fine, nr, nc, seldly, lead, locked};

    nutap_logic #(
        .FCW(FCW),
        .BAND_PRESET(BAND_PRESET),
        .FINE_PRESET(FINE_PRESET),
        .INTEG_PRESET(INTEG_PRESET),
        .LEAD_PRESET(LEAD_PRESET),
        .LEAD_SLOPE(LEAD_SLOPE),
        .LEAD_MARGIN(LEAD_MARGIN),
        .PHASE_PRESET(PHASE_PRESET),
        .LEAD_SEARCH(LEAD_SEARCH),
        .BAND_SEARCH(BAND_SEARCH),
        .GAIN_CAL(GAIN_CAL),
        .START_HOLD_CYCLES(START_HOLD_CYCLES),
        .ALPHA(ALPHA),
        .RHO(RHO),
        .C0_CU(C0_CU),
        .TDC_PER_CKV(TDC_PER_CKV),
        .NC_TABLE(NC_TABLE)
    ) core (
        .ckr(ckr),
        .fref(fref),
        .por_n(por_n),
        .t(t),
        .range(range),
        .done(done),
        .early(early),
        .late(late),
        .count(count),
        .reg_we(1'b0),
        .reg_addr(6'd11),
        .reg_wdata(16'd0),
        .reg_rdata(status),
        .rstn_tau(rstn_tau),
        .band(band),
        .fine(fine),
        .nr(nr),
        .nc(nc),
        .seldly(seldly),
        .lead(lead),
        .locked(locked)
    );

    // trace, one line per ckr rising edge
    // The vlnggen shim frees the Verilator context after setup, and $fopen keeps its file table there,
    // so the trace is written through C stdio instead. The header goes out with the file's first line.
`systemc_imp_header
#ifndef NUTAP_LOGIC_TRACE
#define NUTAP_LOGIC_TRACE
#include <cstdint>
#include <cstdio>
inline std::FILE* logic_trace() {
    static std::FILE* file = nullptr;
    if (file == nullptr) {
        file = std::fopen("logic_trace.csv", "w");
        std::fputs("cycle,d,range,valid,early,late,count,band,fine,nr,nc,seldly,lead,lead_base,searching,locked,"
                   "error,integrator,rstn,status\n", file);
    }
    return file;
}
inline void logic_trace_row(int cycle, int d, int range, int valid, int early, int late, int count, int band,
                            int fine, int nr, int nc, int seldly, int lead, int lead_base, int searching,
                            int locked, std::int16_t error, int integrator, int rstn, int status) {
    std::fprintf(logic_trace(), "%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d\n", cycle, d, range,
                 valid, early, late, count, band, fine, nr, nc, seldly, lead, lead_base, searching, locked, error,
                 integrator, rstn, status);
    std::fflush(logic_trace());
}
#endif
`verilog

    logic [31:0] cycle;
    logic [3:0] sampled_d;
    logic sampled_range;
    logic sampled_valid;
    logic sampled_early;
    logic sampled_late;
    logic [7:0] sampled_count;
    logic signed [15:0] sampled_error;
    logic [15:0] sampled_status;

    always @(posedge ckr) begin
        cycle <= cycle + 32'd1;
        sampled_d <= core.d;
        sampled_range <= core.range_captured;
        sampled_valid <= core.valid;
        sampled_early <= core.early_captured;
        sampled_late <= core.late_captured;
        sampled_count <= count;
        sampled_error <= core.update ? core.error : 16'sd0;
        sampled_status <= status;
    end

    // The codes launched on the rising edge have settled by the falling edge, so the line is written then.
    always @(negedge ckr) begin
        if (cycle > 0)
            $c("logic_trace_row(", cycle, ", ", sampled_d, ", ", sampled_range, ", ", sampled_valid, ", ",
               sampled_early, ", ", sampled_late, ", ", sampled_count, ", ", band, ", ", fine, ", ", nr, ", ", nc,
               ", ", seldly, ", ", lead, ", ", core.lead_base, ", ", core.searching, ", ", locked, ", ",
               sampled_error, ", ", core.integ_code, ", ", rstn_tau, ", ", sampled_status, ");");
    end

endmodule
