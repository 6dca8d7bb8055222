module sequencer #(
    parameter int unsigned BAND_PRESET = 32,
    parameter int unsigned START_HOLD_CYCLES = 4,
    parameter int unsigned WATCHDOG_HOLD_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       restart,
    input  logic       valid,
    input  logic       par,
    input  logic       locked,
    input  logic [5:0] band_preset,

    output logic       rstn_tau,
    output logic       load_presets,
    output logic       running,
    output logic       acquire,
    output logic       accept,
    output logic [5:0] band,
    output logic [1:0] state_code
);

    typedef enum logic [1:0] {
        STATE_HOLD = 2'd0,
        STATE_ACQUIRE = 2'd1,
        STATE_TRACK = 2'd2
    } state_t;

    state_t state;
    logic [2:0] hold_count;
    logic [2:0] hold_cycles;
    logic reload;
    logic [2:0] missing;
    logic seen_valid;
    logic watchdog;
    logic parity_known;
    logic expected_parity;
    logic parity_slip;
    logic parity_ok;

    assign running = state != STATE_HOLD;
    assign acquire = state == STATE_ACQUIRE;
    assign rstn_tau = running;
    assign load_presets = state == STATE_HOLD && reload;
    assign state_code = state;

    // result acceptance
    assign parity_ok = !parity_known || par == expected_parity;
    assign accept = running && valid && parity_ok;

    // the first result after a release may take an extra cycle or two
    assign watchdog = running && !valid && missing == (seen_valid ? 3'd1 : 3'd3);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STATE_HOLD;
            hold_count <= 3'd0;
            hold_cycles <= 3'(START_HOLD_CYCLES);
            reload <= 1'b1;
            band <= 6'(BAND_PRESET);
        end else if (restart) begin
            state <= STATE_HOLD;
            hold_count <= 3'd0;
            hold_cycles <= 3'(START_HOLD_CYCLES);
            reload <= 1'b1;
        end else begin
            case (state)
                STATE_HOLD: begin
                    if (reload)
                        band <= band_preset;
                    if (hold_count == hold_cycles - 3'd1) begin
                        state <= STATE_ACQUIRE;
                        reload <= 1'b0;
                        hold_count <= 3'd0;
                    end else begin
                        hold_count <= hold_count + 3'd1;
                    end
                end
                STATE_ACQUIRE: begin
                    if (watchdog) begin
                        state <= STATE_HOLD;
                        hold_cycles <= 3'(WATCHDOG_HOLD_CYCLES);
                    end else if (locked) begin
                        state <= STATE_TRACK;
                    end
                end
                default: begin
                    if (watchdog) begin
                        state <= STATE_HOLD;
                        hold_cycles <= 3'(WATCHDOG_HOLD_CYCLES);
                    end else if (!locked) begin
                        state <= STATE_ACQUIRE;
                    end
                end
            endcase
        end
    end

    // tau watchdog
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            missing <= 3'd0;
            seen_valid <= 1'b0;
        end else if (!running) begin
            missing <= 3'd0;
            seen_valid <= 1'b0;
        end else if (valid) begin
            missing <= 3'd0;
            seen_valid <= 1'b1;
        end else begin
            missing <= missing + 3'd1;
        end
    end

    // parity tracking, realigned after two mismatches in a row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            parity_known <= 1'b0;
            expected_parity <= 1'b0;
            parity_slip <= 1'b0;
        end else if (!running) begin
            parity_known <= 1'b0;
            parity_slip <= 1'b0;
        end else if (!valid) begin
            expected_parity <= ~expected_parity;
        end else if (parity_ok || parity_slip) begin
            parity_known <= 1'b1;
            expected_parity <= ~par;
            parity_slip <= 1'b0;
        end else begin
            expected_parity <= ~expected_parity;
            parity_slip <= 1'b1;
        end
    end

endmodule
