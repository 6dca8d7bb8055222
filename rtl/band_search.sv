module band_search #(
    parameter int unsigned BAND_PRESET = 32
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        load,
    input  logic [5:0]  preset,
    input  logic        start,
    input  logic [20:0] fcw,
    input  logic [7:0]  count,

    input  logic        track,
    input  logic [9:0]  fine,

    output logic [5:0]  band,
    output logic        searching,
    output logic        stepped
);

    localparam logic [9:0] FINE_TOP = 10'd1023;
    localparam logic [3:0] RAIL_CYCLES = 4'd15;

    typedef enum logic [1:0] {
        PHASE_IDLE = 2'd0,
        PHASE_SETTLE = 2'd1,
        PHASE_COUNT = 2'd2
    } phase_t;

    phase_t phase;
    logic [2:0] bit_index;
    logic neighbour;
    logic [4:0] cycles;
    logic [10:0] edges;
    logic [7:0] last_count;
    logic [10:0] edges_next;
    logic long_count;
    logic last_cycle;
    logic signed [28:0] difference;
    logic too_fast;
    logic [5:0] kept;
    logic [5:0] result;

    // the last two steps count 32 cycles, and their readings are kept for the neighbour choice
    logic [1:0][5:0] tested;
    logic [1:0] tested_valid;
    logic signed [1:0][28:0] tested_difference;

    logic [5:0] candidate;
    logic [5:0] upper;
    logic have_lower;
    logic have_upper;
    logic signed [28:0] lower_difference;
    logic signed [28:0] upper_difference;
    logic [28:0] lower_distance;
    logic [28:0] upper_distance;
    logic [5:0] nearer;
    logic complete;

    logic [3:0] high_run;
    logic [3:0] low_run;

    // edges counted against the accumulated fcw, in ckv periods with 16 fraction bits
    assign long_count = bit_index <= 3'd1 || neighbour;
    assign last_cycle = cycles == (long_count ? 5'd31 : 5'd7);
    assign edges_next = edges + 11'(8'(count - last_count));
    assign difference = $signed({2'b0, edges_next, 16'd0}) - (long_count ? $signed({3'b0, fcw, 5'd0})
                                                                         : $signed({5'b0, fcw, 3'd0}));
    assign too_fast = difference > 29'sd0;
    assign kept = too_fast ? band & ~(6'd1 << bit_index) : band;

    // nearer of the result and the band above it, from the kept readings and the one just taken
    assign candidate = neighbour ? result : kept;
    assign upper = candidate + 6'd1;

    always_comb begin
        logic present;
        logic [5:0] code;
        logic signed [28:0] reading;
        have_lower = 1'b0;
        have_upper = 1'b0;
        lower_difference = 29'sd0;
        upper_difference = 29'sd0;
        for (int i = 0; i < 3; i++) begin
            present = i == 2 ? long_count : tested_valid[i];
            code = i == 2 ? band : tested[i];
            reading = i == 2 ? difference : tested_difference[i];
            if (present && code == candidate) begin
                have_lower = 1'b1;
                lower_difference = reading;
            end
            if (present && code == upper) begin
                have_upper = 1'b1;
                upper_difference = reading;
            end
        end
    end

    assign lower_distance = lower_difference < 0 ? 29'(-lower_difference) : 29'(lower_difference);
    assign upper_distance = upper_difference < 0 ? 29'(-upper_difference) : 29'(upper_difference);
    // The top band has no band above it, so it is its own result. On equal readings the band above is
    // taken: the loop pulls a fast oscillator in sooner than a slow one.
    assign nearer = have_upper && upper_distance <= lower_distance ? upper : candidate;
    assign complete = candidate == 6'd63 || (have_lower && have_upper);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= 6'(BAND_PRESET);
            phase <= PHASE_IDLE;
            bit_index <= 3'd5;
            neighbour <= 1'b0;
            cycles <= 5'd0;
            edges <= 11'd0;
            last_count <= 8'd0;
            result <= 6'd0;
            tested <= '0;
            tested_valid <= 2'b00;
            tested_difference <= '0;
            high_run <= 4'd0;
            low_run <= 4'd0;
            stepped <= 1'b0;
        end else begin
            stepped <= 1'b0;
            if (start) begin
                band <= 6'd32;
                phase <= PHASE_SETTLE;
                bit_index <= 3'd5;
                neighbour <= 1'b0;
                tested_valid <= 2'b00;
            end else if (load) begin
                band <= preset;
                phase <= PHASE_IDLE;
            end else begin
                case (phase)
                    // the interval in which BAND changed is not counted
                    PHASE_SETTLE: begin
                        last_count <= count;
                        edges <= 11'd0;
                        cycles <= 5'd0;
                        phase <= PHASE_COUNT;
                    end
                    PHASE_COUNT: begin
                        last_count <= count;
                        edges <= edges_next;
                        cycles <= cycles + 5'd1;
                        if (last_cycle) begin
                            if (long_count) begin
                                tested <= {tested[0], band};
                                tested_valid <= {tested_valid[0], 1'b1};
                                tested_difference <= {tested_difference[0], difference};
                            end
                            if (neighbour || (bit_index == 3'd0 && complete)) begin
                                band <= complete ? nearer : candidate;
                                phase <= PHASE_IDLE;
                            end else if (bit_index != 3'd0) begin
                                band <= kept | (6'd1 << (bit_index - 3'd1));
                                bit_index <= bit_index - 3'd1;
                                phase <= PHASE_SETTLE;
                            end else begin
                                result <= kept;
                                band <= have_lower ? upper : kept;
                                neighbour <= 1'b1;
                                phase <= PHASE_SETTLE;
                            end
                        end
                    end
                    default: ;
                endcase
            end

            // a fine code held at a rail steps the band
            if (track && phase == PHASE_IDLE && !start && !load) begin
                high_run <= fine == FINE_TOP ? high_run + 4'd1 : 4'd0;
                low_run <= fine == 10'd0 ? low_run + 4'd1 : 4'd0;
                if (fine == FINE_TOP && high_run == RAIL_CYCLES) begin
                    high_run <= 4'd0;
                    if (band != 6'd63) begin
                        band <= band + 6'd1;
                        stepped <= 1'b1;
                    end
                end
                if (fine == 10'd0 && low_run == RAIL_CYCLES) begin
                    low_run <= 4'd0;
                    if (band != 6'd0) begin
                        band <= band - 6'd1;
                        stepped <= 1'b1;
                    end
                end
            end else begin
                high_run <= 4'd0;
                low_run <= 4'd0;
            end
        end
    end

    assign searching = phase != PHASE_IDLE;

endmodule
