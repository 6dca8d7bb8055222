module sequencer #(
    parameter int unsigned BAND_PRESET = 32,
    parameter int unsigned LEAD_PRESET = 32,
    parameter int unsigned START_HOLD_CYCLES = 4,
    parameter int unsigned WATCHDOG_HOLD_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       restart,
    input  logic       search_enable,
    input  logic       valid,
    input  logic       early,
    input  logic       late,
    input  logic       locked,
    input  logic [5:0] band_preset,
    input  logic [5:0] lead_preset,

    output logic       rstn_tau,
    output logic       load_presets,
    output logic       running,
    output logic       acquire,
    output logic       accept,
    output logic [5:0] band,
    output logic [5:0] lead_base,
    output logic       searching,
    output logic [1:0] state_code
);

    typedef enum logic [1:0] {
        STATE_HOLD = 2'd0,
        STATE_ACQUIRE = 2'd1,
        STATE_TRACK = 2'd2,
        STATE_SEARCH = 2'd3
    } state_t;

    state_t state;
    logic [2:0] hold_count;
    logic [2:0] hold_cycles;
    logic reload;
    logic search_pending;
    logic search_start;
    logic [2:0] missing;
    logic seen_valid;
    logic reading;
    logic watchdog;

    assign running = state == STATE_ACQUIRE || state == STATE_TRACK;
    assign acquire = state == STATE_ACQUIRE;
    assign rstn_tau = state != STATE_HOLD;
    assign load_presets = state == STATE_HOLD && reload;
    assign state_code = state;

    // An early cycle is invalid: it only moves the LEAD base.
    assign accept = running && valid && !early;

    // A late cycle without DONE still shows a live tau, so only a cycle with no flag at all is missing.
    // The first result after a release may take an extra cycle or two.
    assign reading = valid || early || late;
    assign watchdog = rstn_tau && !reading && missing == (seen_valid ? 3'd1 : 3'd3);

    // A watchdog reset during the search resumes it, so a LEAD slow enough to stall the tau is still raised.
    assign search_start = state == STATE_HOLD && hold_count == hold_cycles - 3'd1 && search_pending && reload;

    lead_search #(
        .LEAD_PRESET(LEAD_PRESET)
    ) lead_finder (
        .clk(clk),
        .rst_n(rst_n),
        .load(load_presets),
        .preset(lead_preset),
        .start(search_start),
        .track(running),
        .fast(acquire),
        .result(state != STATE_HOLD && reading),
        .early(early),
        .late(late),
        .base(lead_base),
        .searching(searching)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STATE_HOLD;
            hold_count <= 3'd0;
            hold_cycles <= 3'(START_HOLD_CYCLES);
            reload <= 1'b1;
            search_pending <= 1'b1;
            band <= 6'(BAND_PRESET);
        end else if (restart) begin
            state <= STATE_HOLD;
            hold_count <= 3'd0;
            hold_cycles <= 3'(START_HOLD_CYCLES);
            reload <= 1'b1;
            search_pending <= 1'b1;
        end else begin
            case (state)
                STATE_HOLD: begin
                    if (reload)
                        band <= band_preset;
                    if (hold_count == hold_cycles - 3'd1) begin
                        if (search_pending && search_enable)
                            state <= STATE_SEARCH;
                        else
                            state <= STATE_ACQUIRE;
                        if (!search_enable)
                            search_pending <= 1'b0;
                        reload <= 1'b0;
                        hold_count <= 3'd0;
                    end else begin
                        hold_count <= hold_count + 3'd1;
                    end
                end
                STATE_SEARCH: begin
                    if (watchdog) begin
                        state <= STATE_HOLD;
                        hold_cycles <= 3'(WATCHDOG_HOLD_CYCLES);
                    end else if (!searching) begin
                        state <= STATE_ACQUIRE;
                        search_pending <= 1'b0;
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
        end else if (!rstn_tau) begin
            missing <= 3'd0;
            seen_valid <= 1'b0;
        end else if (reading) begin
            missing <= 3'd0;
            seen_valid <= 1'b1;
        end else begin
            missing <= missing + 3'd1;
        end
    end

endmodule
