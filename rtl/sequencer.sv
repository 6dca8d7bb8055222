module sequencer #(
    parameter int unsigned LEAD_PRESET = 32,
    parameter int unsigned START_HOLD_CYCLES = 4,
    parameter int unsigned WATCHDOG_HOLD_CYCLES = 2
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        restart,
    input  logic        search_enable,
    input  logic        band_enable,
    input  logic        cal_enable,
    input  logic [20:0] fcw,
    input  logic        valid,
    input  logic        early,
    input  logic        late,
    input  logic        saturated_high,
    input  logic        locked,
    input  logic        steady,
    input  logic        pulling,
    input  logic        count_error,
    input  logic [5:0]  lead_preset,
    input  logic [3:0]  lead_margin,
    input  logic        band_busy,
    input  logic        band_stepped,
    input  logic        cal_done,

    output logic        rstn_tau,
    output logic        load_presets,
    output logic        running,
    output logic        acquire,
    output logic        accept,
    output logic        early_above,
    output logic        band_start,
    output logic        centre,
    output logic        calibrating,
    output logic        cal_start,
    output logic        cal_abort,
    output logic        lock_enable,
    output logic        lock_shown,
    output logic [5:0]  lead_base,
    output logic        searching,
    output logic [1:0]  state_code
);

    typedef enum logic [2:0] {
        STATE_HOLD = 3'd0,
        STATE_ACQUIRE = 3'd1,
        STATE_TRACK = 3'd2,
        STATE_SEARCH = 3'd3,
        STATE_BAND = 3'd4,
        STATE_CALIBRATE = 3'd5
    } state_t;

    state_t state;
    logic [2:0] hold_count;
    logic [2:0] hold_cycles;
    logic reload;
    logic search_pending;
    logic search_start;
    logic band_pending;
    logic cal_pending;
    logic [2:0] missing;
    logic seen_valid;
    logic reading;
    logic watchdog;
    logic hold_end;
    logic [20:0] fcw_searched;
    logic [20:0] fcw_change;
    logic moved;
    logic band_done;
    logic lead_reading;
    logic [4:0] lead_step;
    logic above;

    // the loop runs during the LEAD search, whose EARLY cycles never reach the filter
    assign running = state == STATE_SEARCH || state == STATE_ACQUIRE || state == STATE_TRACK
                     || state == STATE_CALIBRATE;
    assign acquire = state == STATE_ACQUIRE;
    assign calibrating = state == STATE_CALIBRATE;
    assign rstn_tau = state != STATE_HOLD && state != STATE_BAND;
    assign load_presets = state == STATE_HOLD && reload;
    assign state_code = state == STATE_BAND ? 2'd0 : state == STATE_CALIBRATE ? 2'd1 : state[1:0];

    // While acquiring, a reading above the TDC's range marks the phase as lying above it until a reading in range
    // or below it. The tau flags EARLY where the phase error lies above its range, so an early cycle then reads as
    // saturated high and leaves LEAD alone. Any other early cycle is invalid and only moves the LEAD base. The first
    // conversion after the tau's release is discarded too, because the tau starts it from its reset state.
    assign early_above = acquire && above && early;
    assign accept = running && valid && (!early || early_above) && seen_valid;

    // A late cycle without DONE still shows a live tau, so only a cycle with no flag at all is missing.
    // The first result after a release may take an extra cycle or two.
    assign reading = valid || early || late;
    assign watchdog = rstn_tau && !reading && missing == (seen_valid ? 3'd1 : 3'd3);

    assign hold_end = state == STATE_HOLD && hold_count == hold_cycles - 3'd1;
    assign band_done = state == STATE_BAND && !band_busy && !band_start;

    // A watchdog reset during the search resumes it, so a LEAD slow enough to stall the tau is still raised.
    // After a band search the LEAD search starts as the tau is released.
    assign search_start = search_pending && search_enable
                          && ((hold_end && reload && !(band_pending && band_enable)) || (band_done && reload));

    // A channel change beyond 1/32 of the searched FCW (about 3%) reruns the band search. A smaller change
    // is followed by the counter path, with a band step if FINE reaches a rail.
    assign fcw_change = fcw > fcw_searched ? fcw - fcw_searched : fcw_searched - fcw;
    assign moved = band_enable && running && fcw_change > (fcw_searched >> 5);

    assign band_start = (hold_end && band_pending && band_enable) || moved;
    assign centre = moved || band_stepped;
    assign lock_enable = running && state != STATE_CALIBRATE && !band_stepped;
    // the first lock only starts the calibration, so it is not shown on the pin
    assign lock_shown = !(cal_enable && cal_pending && state != STATE_TRACK);
    assign cal_start = state == STATE_ACQUIRE && steady && cal_pending && cal_enable && !watchdog && !moved;
    assign cal_abort = state == STATE_CALIBRATE && (watchdog || count_error || moved || restart);

    lead_search lead_finder (
        .clk(clk),
        .rst_n(rst_n),
        .load(load_presets),
        .start(search_start),
        .reading(lead_reading),
        .step(lead_step),
        .searching(searching)
    );

    lead_servo #(
        .LEAD_PRESET(LEAD_PRESET)
    ) lead_control (
        .clk(clk),
        .rst_n(rst_n),
        .load(load_presets),
        .preset(lead_preset),
        .margin(lead_margin),
        .start(search_start),
        .searching(searching),
        .step(lead_step),
        .track(running),
        .gentle(pulling),
        .fast(acquire),
        .result(rstn_tau && reading),
        .early(early && !early_above),
        .late(late),
        .base(lead_base),
        .reading(lead_reading)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STATE_HOLD;
            hold_count <= 3'd0;
            hold_cycles <= 3'(START_HOLD_CYCLES);
            reload <= 1'b1;
            search_pending <= 1'b1;
            band_pending <= 1'b1;
            cal_pending <= 1'b1;
            fcw_searched <= 21'd0;
        end else if (restart) begin
            state <= STATE_HOLD;
            hold_count <= 3'd0;
            hold_cycles <= 3'(START_HOLD_CYCLES);
            reload <= 1'b1;
            search_pending <= 1'b1;
            band_pending <= 1'b1;
            cal_pending <= 1'b1;
        end else if (moved) begin
            state <= STATE_BAND;
            reload <= 1'b0;
            fcw_searched <= fcw;
        end else begin
            case (state)
                STATE_HOLD: begin
                    if (hold_end) begin
                        if (band_pending && band_enable) begin
                            state <= STATE_BAND;
                            fcw_searched <= fcw;
                        end else begin
                            if (search_pending && search_enable)
                                state <= STATE_SEARCH;
                            else
                                state <= STATE_ACQUIRE;
                            if (!search_enable)
                                search_pending <= 1'b0;
                            reload <= 1'b0;
                        end
                        band_pending <= 1'b0;
                        hold_count <= 3'd0;
                    end else begin
                        hold_count <= hold_count + 3'd1;
                    end
                end
                STATE_BAND: begin
                    if (band_done) begin
                        if (search_pending && search_enable && reload)
                            state <= STATE_SEARCH;
                        else
                            state <= STATE_ACQUIRE;
                        if (!search_enable)
                            search_pending <= 1'b0;
                        reload <= 1'b0;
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
                    end else if (cal_start) begin
                        state <= STATE_CALIBRATE;
                    end else if (locked) begin
                        state <= STATE_TRACK;
                    end
                end
                STATE_CALIBRATE: begin
                    if (watchdog) begin
                        state <= STATE_HOLD;
                        hold_cycles <= 3'(WATCHDOG_HOLD_CYCLES);
                    end else if (cal_abort) begin
                        state <= STATE_ACQUIRE;
                    end else if (cal_done) begin
                        // tracking starts once the lock detector, cleared for the calibration, finds lock again
                        state <= STATE_ACQUIRE;
                        cal_pending <= 1'b0;
                    end
                end
                default: begin
                    if (watchdog) begin
                        state <= STATE_HOLD;
                        hold_cycles <= 3'(WATCHDOG_HOLD_CYCLES);
                    end else if (!locked || band_stepped) begin
                        state <= STATE_ACQUIRE;
                    end
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            above <= 1'b0;
        else if (!acquire)
            above <= 1'b0;
        else if (accept)
            above <= saturated_high;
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
