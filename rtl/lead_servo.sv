module lead_servo #(
    parameter int unsigned LEAD_PRESET = 32
) (
    input  logic              clk,
    input  logic              rst_n,

    input  logic              load,
    input  logic [5:0]        preset,
    input  logic [3:0]        margin,
    input  logic              start,
    input  logic              searching,
    input  logic [4:0]        step,
    input  logic              track,
    input  logic              fast,
    input  logic              gentle,
    input  logic              result,
    input  logic              early,
    input  logic              late,

    output logic [5:0]        base,
    output logic              reading
);

    // A base changed at ckr k is launched at fref k+1 for cycle k+1, whose flags are captured at fref k+2
    // and read at ckr k+2. The reading at ckr k+1 still belongs to the old LEAD, so it is skipped.
    // The search starts as the tau is released, and the cycle that began in reset is not read. After a load
    // the servo leaves the first whole cycle alone too, so that the presets of a run started in lock hold
    // over it.
    localparam logic [1:0] SKIP = 2'd1;
    localparam logic [1:0] SKIP_LOAD = 2'd2;

    logic [1:0] stale;
    logic fresh;
    logic [6:0] edge_code;
    logic [6:0] edge_next;
    logic [6:0] raised;
    logic signed [7:0] lowered;
    logic signed [7:0] placed;
    logic move;
    logic [5:0] down_step;
    logic [6:0] servo_up;
    logic signed [7:0] servo_down;

    // The search brackets the lowest code that goes EARLY and ends a margin below it. A large phase error
    // fires the first slicer early, so the margin sits on the LATE side, where a cycle still converts.
    assign edge_next = move && early && {1'b0, base} < edge_code ? {1'b0, base} : edge_code;
    assign raised = {1'b0, base} + {2'b0, step};
    assign lowered = $signed({2'b0, base}) - $signed({3'b0, step});
    assign placed = $signed({1'b0, edge_next}) - $signed({4'b0, margin});

    // An EARLY cycle hides the phase error from the filter, so the base falls faster than it rises.
    assign down_step = gentle ? 6'd1 : fast ? 6'd4 : 6'd2;
    assign servo_up = {1'b0, base} + 7'd1;
    assign servo_down = $signed({2'b0, base}) - $signed({2'b0, down_step});

    assign move = result && stale == 2'd0 && !fresh && (searching || track);
    assign reading = move && !start && !load;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base <= 6'(LEAD_PRESET);
            edge_code <= 7'd64;
            stale <= 2'd0;
            fresh <= 1'b0;
        end else if (start) begin
            base <= 6'd32;
            edge_code <= 7'd64;
            stale <= 2'd0;
            fresh <= 1'b1;
        end else if (fresh) begin
            fresh <= 1'b0;
        end else if (load) begin
            base <= preset;
            stale <= SKIP_LOAD;
        end else if (result && stale != 2'd0) begin
            stale <= stale - 2'd1;
        end else if (move && searching) begin
            edge_code <= edge_next;
            stale <= SKIP;
            if (step == 5'd1)
                base <= placed < 0 ? 6'd0 : placed > 8'sd63 ? 6'd63 : 6'(placed);
            else if (early)
                base <= lowered < 0 ? 6'd0 : 6'(lowered);
            else
                base <= raised > 7'd63 ? 6'd63 : 6'(raised);
        end else if (move) begin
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
