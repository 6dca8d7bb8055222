module counter_path (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               running,
    input  logic               load_presets,
    input  logic               recentre,
    input  logic               measure,
    input  logic [20:0]        fcw,
    input  logic [8:0]         tdc_per_ckv,
    input  logic [15:0]        rho,

    input  logic [15:0]        phase,
    input  logic [7:0]         count,
    input  logic               accept,
    input  logic               range,
    input  logic [3:0]         d,

    output logic signed [15:0] error,
    output logic               update,
    output logic               coarse,
    output logic               count_error,
    output logic               far,
    output logic signed [15:0] coarse_error,
    output logic               measuring,
    output logic               window_first,
    output logic               step,
    output logic signed [31:0] frequency_step,
    output logic [3:0]         code_read
);

    localparam logic signed [23:0] ONE_PERIOD = 24'sh010000;
    localparam logic signed [23:0] TWO_PERIODS = 24'sh020000;
    localparam logic signed [23:0] HALF_PERIOD = 24'sh008000;
    localparam logic signed [15:0] FULL_SCALE = 16'sd128;

    logic [23:0] expected;
    logic [15:0] edge_phase;
    logic signed [15:0] centre_offset;
    logic [23:0] centred;
    logic signed [23:0] centred_drift;
    logic initialized;
    logic signed [23:0] drift;
    logic outside;
    logic signed [33:0] drift_lsb;
    logic signed [15:0] tdc_error;
    logic signed [15:0] saturated_error;
    logic signed [21:0] drift_tdc;
    logic signed [21:0] ambiguity;
    logic signed [21:0] beyond;
    logic [3:0] window_count;
    logic signed [23:0] window_start;
    logic signed [24:0] window_drift;
    logic window_end;
    logic error_seen;
    logic [33:0] gain_product;
    logic [25:0] step_gain;
    logic signed [16:0] window_periods;
    logic signed [43:0] step_scaled;
    logic signed [23:0] drift_change;
    logic [2:0] in_range_run;
    logic signed [23:0] run_drift;
    logic slipped;
    logic opposed;
    logic signed [23:0] fallen;
    logic signed [23:0] drift_high;
    logic high_valid;
    logic from_above;

    // In lock the captured ckv falling edge lies (11/8 - phi) T after fref, so fref sits at phi + 1/8
    // of a ckv period past a rising edge. The reference takes that fraction less half a period, which
    // centres the drift on zero in lock. The counter's outputs settle after CKR, so COUNT here is the one
    // latched at the CKR before, and the encoder already holds phi of the next edge: the count's phi lies
    // two fcw fractions back.
    assign edge_phase = phase - {fcw[14:0], 1'b0} + 16'h2000;
    assign centre_offset = $signed(edge_phase ^ 16'h8000);
    assign centred = {count, 16'd0} + 24'(centre_offset) + 24'(fcw);
    assign centred_drift = -24'(centre_offset);

    // count against the accumulated fcw, in ckv periods with 16 fraction bits
    assign drift = $signed({count, 16'd0} - expected);
    assign outside = drift >= ONE_PERIOD || drift <= -ONE_PERIOD;
    assign count_error = initialized && (drift >= TWO_PERIODS || drift <= -TWO_PERIODS);
    // Within two periods, a saturated tdc on the other side from the drift wins: the reference can sit up to
    // a period off the tdc's lock point after a frequency step, and the two errors would then hold the loop
    // between them.
    assign opposed = accept && range && (code_read[3] ? drift < 24'sd0 : drift > 24'sd0);
    assign far = initialized && outside && !opposed;
    assign coarse = count_error || (accept && range && far);

    // drift in tdc lsb, 4 fraction bits
    assign drift_lsb = drift * $signed({1'b0, tdc_per_ckv});
    assign drift_tdc = 22'(drift_lsb >>> 12);

    // The first period of drift is within the sampling ambiguity and stands for the saturated tdc code.
    // This keeps the error continuous where the counter takes over, so the proportional path does not
    // kick by a whole period each time it hands back.
    assign ambiguity = $signed({9'd0, tdc_per_ckv, 4'd0}) - 22'sd128;
    assign beyond = drift_tdc >= 22'sd0 ? drift_tdc - ambiguity : drift_tdc + ambiguity;

    // tdc code as error, full scale while out of range
    assign tdc_error = 16'($signed({1'b0, d}) - 5'sd8) <<< 4;
    assign saturated_error = code_read[3] ? FULL_SCALE : -FULL_SCALE;

    assign coarse_error = beyond > 22'sh007fff ? 16'sh7fff : beyond < -22'sh007fff ? -16'sh7fff : 16'(beyond);

    // filter error, for the status registers and the trace (loop_filter prepares its own outcomes)
    // An early cycle is not accepted, so it never reaches the error.
    always_comb begin
        update = 1'b1;
        if (step)
            // the drift is dropped with the frequency step, so it is not fed to the filter as well
            error = 16'sd0;
        else if (coarse)
            error = coarse_error;
        else if (accept && range)
            error = saturated_error;
        else if (accept)
            error = tdc_error;
        else begin
            error = 16'sd0;
            update = 1'b0;
        end
    end

    // A slip leaves the tdc converting in range a whole period or more from the reference, with the drift
    // steady over the last 8 cycles in range. The count error would then pull the loop off its lock point. A
    // frequency error moves the drift over those cycles, even where the tdc cannot see it (integer fcw steps), and
    // a phase that only passes through the range while it slips leaves the count error to build up.
    assign drift_change = drift - run_drift;

    assign slipped = accept && !range && outside && in_range_run == 3'd7
                     && drift_change < HALF_PERIOD && drift_change > -HALF_PERIOD;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_drift <= 24'sd0;
            in_range_run <= 3'd0;
        end else if (initialized && accept && !range && !step && !recentre && !slipped) begin
            if (in_range_run == 3'd0)
                run_drift <= drift;
            if (in_range_run != 3'd7)
                in_range_run <= in_range_run + 3'd1;
        end else begin
            in_range_run <= 3'd0;
        end
    end

    // The tdc reads its own cell of one period. Near the lock point a saturated code lies on the side of the
    // error; further above it, and behind the lock point once the reference passes a CKV edge, the tau flags
    // EARLY, which is accepted only while the phase was last read above the range (the sequencer's early_above),
    // so a phase that slips down past that edge next reads saturated high from the cell below. A fall of the
    // drift by a period and a half from its highest since the tdc last read in range (a period for the slip and
    // half a period for the count's quantization at a fractional fcw) shows the phase slipping down: a code
    // saturated high then comes from the top of the cell below the lock point, and it is taken as saturated low
    // until the tdc reads in range again.
    assign fallen = drift - drift_high;
    assign code_read = from_above && range && d[3] ? 4'd0 : d;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            drift_high <= 24'sd0;
            high_valid <= 1'b0;
            from_above <= 1'b0;
        end else if (!initialized || step || recentre || slipped) begin
            high_valid <= 1'b0;
            from_above <= 1'b0;
        end else begin
            high_valid <= 1'b1;
            if (!high_valid || (accept && !range)) begin
                from_above <= 1'b0;
                drift_high <= drift;
            end else if (fallen <= -(ONE_PERIOD + HALF_PERIOD)) begin
                from_above <= 1'b1;
                drift_high <= drift;
            end else if (drift > drift_high) begin
                drift_high <= drift;
            end
        end
    end

    // frequency over a 16-cycle window
    assign measuring = initialized && measure;
    assign window_first = measuring && window_count == 4'd0;
    assign window_drift = 25'(drift) - 25'(window_start);
    assign window_end = measuring && window_count == 4'd15;
    assign step = window_end && (error_seen || count_error);

    // window drift in fine lsb per cycle: drift / 16 * tdc_per_ckv / L, with 1 / L = 500 rho
    // The gain changes only with its registers, so it is registered off the window path.
    assign gain_product = 34'(tdc_per_ckv) * 34'(rho) * 34'd500;
    assign window_periods = 17'(window_drift >>> 8);
    assign step_scaled = window_periods * $signed({1'b0, step_gain});
    assign frequency_step = step_scaled > 44'sh0003fffffff ? 32'sh3fffffff :
                            step_scaled < -44'sh0003fffffff ? -32'sh3fffffff : 32'(step_scaled);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step_gain <= 26'd0;
        else
            step_gain <= 26'(gain_product >> 8);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected <= 24'd0;
            initialized <= 1'b0;
        end else if (load_presets) begin
            initialized <= 1'b0;
        end else if (!initialized) begin
            if (running) begin
                expected <= centred;
                initialized <= 1'b1;
            end
        end else if (step || recentre || slipped) begin
            // slipped periods are dropped with each frequency step, at lock and after a slip
            expected <= centred;
        end else begin
            expected <= expected + 24'(fcw);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= 4'd0;
            window_start <= 24'sd0;
            error_seen <= 1'b0;
        end else if (!measuring) begin
            window_count <= 4'd0;
            window_start <= initialized ? drift : centred_drift;
            error_seen <= 1'b0;
        end else begin
            window_count <= window_count + 4'd1;
            error_seen <= !window_end && (error_seen || count_error);
            if (window_end)
                window_start <= step ? centred_drift : drift;
        end
    end

endmodule
