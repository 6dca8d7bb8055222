module nutap_cosim #(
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
    input  logic [18:0] inputs,
    // The 36 output bits are split in two equal halves because the vlnggen shim reads each output
    // with a 32-bit shift. Ports of equal width keep their order in the generated interface.
    output logic [17:0] outputs_upper,
    output logic [17:0] outputs_lower
);

    logic por_n;
    logic ckr;
    logic [3:0] d;
    logic range;
    logic valid;
    logic par;
    logic [7:0] count;
    logic early;
    logic late;
    logic [15:0] status;

    logic rstn_tau;
    logic [5:0] band;
    logic [9:0] fine;
    logic [2:0] nr;
    logic [7:0] nc;
    logic seldly;
    logic [5:0] lead;
    logic locked;

    assign {por_n, ckr, d, range, valid, par, count, early, late} = inputs;
    assign {outputs_upper, outputs_lower} = {rstn_tau, band, fine, nr, nc, seldly, lead, locked};

    nutap_logic #(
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
    ) core (
        .ckr(ckr),
        .por_n(por_n),
        .d(d),
        .range(range),
        .valid(valid),
        .par(par),
        .count(count),
        .early(early),
        .late(late),
        .reg_we(1'b0),
        .reg_addr(5'd11),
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
    // so the trace is written through C stdio instead.
`systemc_imp_header
#ifndef NUTAP_LOGIC_TRACE
#define NUTAP_LOGIC_TRACE
#include <cstdint>
#include <cstdio>
inline std::FILE* logic_trace() {
    static std::FILE* file = std::fopen("logic_trace.csv", "w");
    return file;
}
inline void logic_trace_row(int cycle, int d, int range, int valid, int par, int count, int band, int fine,
                            int nr, int nc, int seldly, int lead, int locked, std::int16_t error,
                            int integrator, int rstn, int status) {
    std::fprintf(logic_trace(), "%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d\n", cycle, d, range, valid, par,
                 count, band, fine, nr, nc, seldly, lead, locked, error, integrator, rstn, status);
    std::fflush(logic_trace());
}
#endif
`verilog

    integer cycle;
    logic [3:0] sampled_d;
    logic sampled_range;
    logic sampled_valid;
    logic sampled_par;
    logic [7:0] sampled_count;
    logic signed [15:0] sampled_error;
    logic [15:0] sampled_status;

    initial begin
        cycle = 0;
        $c("std::fputs(\"cycle,d,range,valid,par,count,band,fine,nr,nc,seldly,lead,locked,error,integrator,rstn,status\\n\", ",
           "logic_trace());");
    end

    always @(posedge ckr) begin
        cycle <= cycle + 1;
        sampled_d <= d;
        sampled_range <= range;
        sampled_valid <= valid;
        sampled_par <= par;
        sampled_count <= count;
        sampled_error <= core.update ? core.error : 16'sd0;
        sampled_status <= status;
    end

    // The codes launched on the rising edge have settled by the falling edge, so the line is written then.
    always @(negedge ckr) begin
        if (cycle > 0)
            $c("logic_trace_row(", cycle, ", ", sampled_d, ", ", sampled_range, ", ", sampled_valid, ", ",
               sampled_par, ", ", sampled_count, ", ", band, ", ", fine, ", ", nr, ", ", nc, ", ", seldly, ", ",
               lead, ", ", locked, ", ", sampled_error, ", ", core.integ_code, ", ", rstn_tau, ", ",
               sampled_status, ");");
    end

endmodule
