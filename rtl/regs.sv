module regs #(
    parameter int unsigned FCW = 1048768,
    parameter int unsigned BAND_PRESET = 32,
    parameter int unsigned FINE_PRESET = 512,
    parameter int unsigned INTEG_PRESET = FINE_PRESET * 64,
    parameter int unsigned LEAD_PRESET = 32,
    parameter int LEAD_SLOPE = 0,
    parameter int unsigned LEAD_MARGIN = 4,
    parameter int unsigned LEAD_SEARCH = 1,
    parameter int unsigned BAND_SEARCH = 1,
    parameter int unsigned GAIN_CAL = 1,
    parameter int unsigned ALPHA = 2294,
    parameter int unsigned RHO = 524,
    parameter int unsigned C0_CU = 1024,
    parameter int unsigned TDC_PER_CKV = 100,
    parameter int unsigned CAL_STEP = 19,
    parameter int unsigned CAL_EXPECT = 76,
    parameter logic [127:0] NC_TABLE = '0
) (
    input  logic                   clk,
    input  logic                   rst_n,

    input  logic                   we,
    input  logic [5:0]             addr,
    input  logic [15:0]            wdata,
    output logic [15:0]            rdata,

    output logic                   hold,
    output logic                   restart,
    output logic                   search_enable,
    output logic                   band_enable,
    output logic                   cal_enable,
    output logic [20:0]            fcw,
    output logic [5:0]             band_preset,
    output logic [9:0]             fine_preset,
    output logic [15:0]            integ_preset,
    output logic [5:0]             lead_preset,
    output logic signed [7:0]      lead_slope,
    output logic [3:0]             lead_margin,
    output logic [15:0]            alpha,
    output logic [15:0]            rho,
    output logic [15:0]            c0_cu,
    output logic [8:0]             tdc_per_ckv,
    output logic [9:0]             cal_step,
    output logic [7:0]             cal_expect,
    output logic [15:0][7:0]       nc_table,

    input  logic [15:0]            status,
    input  logic [9:0]             fine,
    input  logic signed [15:0]     error,
    input  logic [15:0]            integrator,
    input  logic [15:0]            cal_result,
    input  logic [15:0]            cal_status,
    input  logic signed [15:0]     cal_sum,
    input  logic [15:0]            alpha_used,
    input  logic [15:0]            rho_used,
    input  logic [5:0]             band,
    input  logic [5:0]             lead_base
);

    localparam logic [5:0] ADDR_MODE = 6'd0;
    localparam logic [5:0] ADDR_FCW_INT = 6'd1;
    localparam logic [5:0] ADDR_FCW_FRAC = 6'd2;
    localparam logic [5:0] ADDR_BAND_PRESET = 6'd3;
    localparam logic [5:0] ADDR_FINE_PRESET = 6'd4;
    localparam logic [5:0] ADDR_INTEG_PRESET = 6'd5;
    localparam logic [5:0] ADDR_LEAD_PRESET = 6'd6;
    localparam logic [5:0] ADDR_ALPHA = 6'd7;
    localparam logic [5:0] ADDR_RHO = 6'd8;
    localparam logic [5:0] ADDR_C0_CU = 6'd9;
    localparam logic [5:0] ADDR_TDC_PER_CKV = 6'd10;
    localparam logic [5:0] ADDR_STATUS = 6'd11;
    localparam logic [5:0] ADDR_FINE = 6'd12;
    localparam logic [5:0] ADDR_ERROR = 6'd13;
    localparam logic [5:0] ADDR_INTEGRATOR = 6'd14;
    localparam logic [5:0] ADDR_LEAD_SLOPE = 6'd15;
    localparam logic [5:0] ADDR_CAL_STEP = 6'd32;
    localparam logic [5:0] ADDR_CAL_EXPECT = 6'd33;
    localparam logic [5:0] ADDR_CAL_RESULT = 6'd34;
    localparam logic [5:0] ADDR_CAL_STATUS = 6'd35;
    localparam logic [5:0] ADDR_CAL_SUM = 6'd36;
    localparam logic [5:0] ADDR_ALPHA_USED = 6'd37;
    localparam logic [5:0] ADDR_RHO_USED = 6'd38;
    localparam logic [5:0] ADDR_BAND = 6'd39;
    localparam logic [5:0] ADDR_LEAD_BASE = 6'd40;
    localparam logic [5:0] ADDR_LEAD_MARGIN = 6'd41;

    // cycles that a written half of the FCW waits for the other half
    localparam int unsigned FCW_WAIT = 16;

    logic table_selected;
    logic [20:0] fcw_written;
    logic int_write;
    logic frac_write;
    logic int_held;
    logic frac_held;
    logic [3:0] wait_count;

    // addresses 16 to 31 hold the NC correction table
    assign table_selected = addr[5:4] == 2'b01;
    assign int_write = we && !table_selected && addr == ADDR_FCW_INT;
    assign frac_write = we && !table_selected && addr == ADDR_FCW_FRAC;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold <= 1'b0;
            restart <= 1'b0;
            search_enable <= LEAD_SEARCH != 0;
            band_enable <= BAND_SEARCH != 0;
            cal_enable <= GAIN_CAL != 0;
            fcw_written <= 21'(FCW);
            band_preset <= 6'(BAND_PRESET);
            fine_preset <= 10'(FINE_PRESET);
            integ_preset <= 16'(INTEG_PRESET);
            lead_preset <= 6'(LEAD_PRESET);
            lead_slope <= 8'(LEAD_SLOPE);
            lead_margin <= 4'(LEAD_MARGIN);
            alpha <= 16'(ALPHA);
            rho <= 16'(RHO);
            c0_cu <= 16'(C0_CU);
            tdc_per_ckv <= 9'(TDC_PER_CKV);
            cal_step <= 10'(CAL_STEP);
            cal_expect <= 8'(CAL_EXPECT);
            nc_table <= NC_TABLE;
        end else begin
            restart <= 1'b0;
            if (we) begin
                if (table_selected) begin
                    nc_table[addr[3:0]] <= wdata[7:0];
                end else begin
                    case (addr)
                        ADDR_MODE: begin
                            hold <= wdata[0];
                            restart <= wdata[1];
                            search_enable <= wdata[2];
                            band_enable <= wdata[3];
                            cal_enable <= wdata[4];
                        end
                        ADDR_FCW_INT: fcw_written[20:16] <= wdata[4:0];
                        ADDR_FCW_FRAC: fcw_written[15:0] <= wdata;
                        ADDR_BAND_PRESET: band_preset <= wdata[5:0];
                        ADDR_FINE_PRESET: fine_preset <= wdata[9:0];
                        ADDR_INTEG_PRESET: integ_preset <= wdata;
                        ADDR_LEAD_PRESET: lead_preset <= wdata[5:0];
                        ADDR_LEAD_SLOPE: lead_slope <= wdata[7:0];
                        ADDR_LEAD_MARGIN: lead_margin <= wdata[3:0];
                        ADDR_ALPHA: alpha <= wdata;
                        ADDR_RHO: rho <= wdata;
                        ADDR_C0_CU: c0_cu <= wdata;
                        ADDR_TDC_PER_CKV: tdc_per_ckv <= wdata[8:0];
                        ADDR_CAL_STEP: cal_step <= wdata[9:0];
                        ADDR_CAL_EXPECT: cal_expect <= wdata[7:0];
                        default: ;
                    endcase
                end
            end
        end
    end

    // FCW loaded whole
    // A written half is held until the other half is written, so that the loop never runs on a word a whole
    // integer off. A half written alone loads after FCW_WAIT cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw <= 21'(FCW);
            int_held <= 1'b0;
            frac_held <= 1'b0;
            wait_count <= '0;
        end else if (int_write && frac_held) begin
            fcw <= {wdata[4:0], fcw_written[15:0]};
            frac_held <= 1'b0;
        end else if (frac_write && int_held) begin
            fcw <= {fcw_written[20:16], wdata};
            int_held <= 1'b0;
        end else if (int_write || frac_write) begin
            if (!int_held && !frac_held)
                wait_count <= '0;
            int_held <= int_held || int_write;
            frac_held <= frac_held || frac_write;
        end else if (int_held || frac_held) begin
            if (wait_count == 4'(FCW_WAIT - 1)) begin
                fcw <= fcw_written;
                int_held <= 1'b0;
                frac_held <= 1'b0;
            end else begin
                wait_count <= wait_count + 4'd1;
            end
        end
    end

    // reads
    logic [7:0] table_entry;
    logic [4:0] fcw_int;
    logic [15:0] fcw_frac;
    logic [15:0] register_value;

    assign table_entry = nc_table[addr[3:0]];
    assign fcw_int = fcw_written[20:16];
    assign fcw_frac = fcw_written[15:0];
    assign rdata = table_selected ? {8'd0, table_entry} : register_value;

    always_comb begin
        case (addr)
            ADDR_MODE: register_value = {11'd0, cal_enable, band_enable, search_enable, 1'b0, hold};
            ADDR_FCW_INT: register_value = {11'd0, fcw_int};
            ADDR_FCW_FRAC: register_value = fcw_frac;
            ADDR_BAND_PRESET: register_value = {10'd0, band_preset};
            ADDR_FINE_PRESET: register_value = {6'd0, fine_preset};
            ADDR_INTEG_PRESET: register_value = integ_preset;
            ADDR_LEAD_PRESET: register_value = {10'd0, lead_preset};
            ADDR_ALPHA: register_value = alpha;
            ADDR_RHO: register_value = rho;
            ADDR_C0_CU: register_value = c0_cu;
            ADDR_TDC_PER_CKV: register_value = {7'd0, tdc_per_ckv};
            ADDR_STATUS: register_value = status;
            ADDR_FINE: register_value = {6'd0, fine};
            ADDR_ERROR: register_value = error;
            ADDR_INTEGRATOR: register_value = integrator;
            ADDR_LEAD_SLOPE: register_value = 16'(lead_slope);
            ADDR_CAL_STEP: register_value = {6'd0, cal_step};
            ADDR_CAL_EXPECT: register_value = {8'd0, cal_expect};
            ADDR_CAL_RESULT: register_value = cal_result;
            ADDR_CAL_STATUS: register_value = cal_status;
            ADDR_CAL_SUM: register_value = cal_sum;
            ADDR_ALPHA_USED: register_value = alpha_used;
            ADDR_RHO_USED: register_value = rho_used;
            ADDR_BAND: register_value = {10'd0, band};
            ADDR_LEAD_BASE: register_value = {10'd0, lead_base};
            ADDR_LEAD_MARGIN: register_value = {12'd0, lead_margin};
            default: register_value = 16'd0;
        endcase
    end

endmodule
