module lead_servo #(
    parameter int unsigned LEAD_PRESET = 32
) (
    input  logic              clk,
    input  logic              rst_n,

    input  logic              load,
    input  logic [5:0]        preset,
    input  logic              start,
    input  logic              searching,
    input  logic [4:0]        step,
    input  logic              track,
    input  logic              fast,
    input  logic              result,
    input  logic              early,
    input  logic              late,

    output logic [5:0]        base,
    output logic              reading
);

    // A base changed at ckr k reaches the encoder's LEAD register at ckr k+1, is launched at fref k+2 and
    // used by cycle k+2, whose flags are captured at fref k+3 and read at ckr k+3. The readings at ckr k+1
    // and k+2 still belong to the old LEAD, so the first two readings after every change are skipped.
    localparam logic [1:0] SKIP = 2'd2;

    logic [1:0] stale;
    logic [6:0] raised;
    logic signed [7:0] lowered;
    logic move;
    logic [5:0] servo_step;
    logic [6:0] servo_up;
    logic signed [7:0] servo_down;

    assign raised = {1'b0, base} + {2'b0, step};
    assign lowered = $signed({2'b0, base}) - $signed({3'b0, step});

    // While acquiring, an EARLY cycle hides the phase error from the filter, so the base falls fast; a LATE
    // cycle still converts, so it rises slowly.
    assign servo_step = !fast ? 6'd1 : early ? 6'd8 : 6'd2;
    assign servo_up = {1'b0, base} + {1'b0, servo_step};
    assign servo_down = $signed({2'b0, base}) - $signed({2'b0, servo_step});

    assign move = result && stale == 2'd0 && (searching || track);
    assign reading = move && !start && !load;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base <= 6'(LEAD_PRESET);
            stale <= 2'd0;
        end else if (start) begin
            base <= 6'd32;
            stale <= SKIP;
        end else if (load) begin
            base <= preset;
            stale <= SKIP;
        end else if (result && stale != 2'd0) begin
            stale <= stale - 2'd1;
        end else if (move && searching) begin
            // search step
            if (early)
                base <= lowered < 0 ? 6'd0 : 6'(lowered);
            else if (late)
                base <= raised > 7'd63 ? 6'd63 : 6'(raised);
            stale <= early || late ? SKIP : 2'd0;
        end else if (move) begin
            // servo
            if (early && base != 6'd0) begin
                base <= servo_down < 0 ? 6'd0 : 6'(servo_down);
                stale <= SKIP;
            end else if (late && base != 6'd63) begin
                base <= servo_up > 7'd63 ? 6'd63 : 6'(servo_up);
                stale <= SKIP;
            end
        end
    end

endmodule
