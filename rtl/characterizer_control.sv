// Characterizer controller
`timescale 1ns / 1ps

module characterizer_control #(
    parameter int FRAMES_LOG2 = 13
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        chr_bit,
    output logic        tap,
    output logic        cal_omit,
    output logic        int_reset,
    output logic [15:0] reading_step,
    output logic        good_reading,
    output logic        out_of_range,
    output logic        calibration_failed
);

    localparam int FRAMES = 1 << FRAMES_LOG2;
    localparam int COUNT = FRAMES_LOG2 + 2;
    localparam int WIDE = 2 * COUNT + 2;
    localparam int HALF = WIDE / 2;

    // Hold int_reset 40 cycles after power-up and 16 between readings
    localparam logic [5:0] FIRST_HOLD = 6'd40;
    localparam logic [5:0] HOLD = 6'd16;

    // Accept 15 ps to 90 ps a stage (2^-20 of the 16 ns reference period)
    localparam int STEP_MIN = 983;
    localparam int STEP_MAX = 5898;

    typedef enum logic [2:0] {IDLE, HOLDING, READING, MULTIPLY, JUDGE} phase_t;

    localparam logic [2:0] JUDGE_STAGES = 3'd6;

    phase_t     phase;
    logic [1:0] setting;
    logic [5:0] hold;
    logic [FRAMES_LOG2:0] frame;
    logic [1:0] step;
    logic [COUNT-1:0] ones, omitted, owed;
    logic [COUNT-1:0] ones_plus, omitted_plus, owed_taken, ones_taken;
    logic [COUNT-1:0] ones_low, omitted_low, ones_high, omitted_high, ones_tap0, ones_tap32;
    logic [2:0] period;
    logic       add_owed;

    logic              multiply_start, multiply_done;
    logic [1:0]        product_index;
    logic [2:0]        judge_wait;
    logic [COUNT-1:0]  factor_a, factor_b;
    logic [2*COUNT-1:0] product;
    logic [2*COUNT-1:0] offset_low, slope_term, tap0_term;

    logic signed [2*COUNT+1:0] offset_scaled, denominator, gain_error, offset_limit, gain_limit;
    logic signed [COUNT:0]     omission_spread, ones_spread, line;
    logic signed [COUNT+16:0]  step_wide;
    logic signed [2*COUNT+1:0] offset_floor, gain_floor;
    logic [HALF:0] offset_lower, denominator_lower, gain_lower;
    logic [2*COUNT+1:0] gain_scaled;
    logic calibration_bad, range_bad, spread_low, slope_low;

    // Omit one S0 pulse in 8 frames in setting 0 and one in 4 in setting 1, taps 0, 0, 0 and 32
    assign period = (setting == 2'd0) ? 3'd7 : 3'd3;
    assign add_owed = (setting[1] == 1'b0) && ((frame & period) == '0) && (frame + 1'b1 < FRAMES);

    // Count chr_bit through a select of precomputed sums, so that the input, which arrives late in the cycle, drives no carry chain
    assign ones_taken = chr_bit ? ones_plus : ones;

    // Form the sums one edge ahead, three edges before the counts use them
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ones_plus    <= '0;
            omitted_plus <= '0;
        end else begin
            ones_plus    <= ones + 1'b1;
            omitted_plus <= omitted + 1'b1;
        end

    serial_multiplier #(.WIDTH(COUNT)) multiplier (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .start   (multiply_start),
        .cancel  (1'b0),
        .a       (factor_a),
        .b       (factor_b),
        .product (product),
        .done    (multiply_done)
    );

    // Form the calibration terms in counts: offset c K dO = dY (K - w_low) - (K - y_low) dO, tap-0 term (K - y0) dO
    assign omission_spread = signed'({1'b0, omitted_high}) - signed'({1'b0, omitted_low});
    assign ones_spread     = signed'({1'b0, ones_high}) - signed'({1'b0, ones_low});
    assign line            = signed'({1'b0, ones_tap32}) - signed'({1'b0, ones_tap0});

    // Split a wide sum over two stages, the lower half with its carry first, and the upper half from the same operands after
    function automatic logic [HALF:0] lower_sum(input logic [WIDE-1:0] a, input logic [WIDE-1:0] b, input logic carry);
        return {1'b0, a[HALF-1:0]} + {1'b0, b[HALF-1:0]} + (HALF+1)'(carry);
    endfunction

    function automatic logic [WIDE-1:0] upper_sum(input logic [WIDE-1:0] a, input logic [WIDE-1:0] b, input logic [HALF:0] lower);
        return {a[WIDE-1:HALF] + b[WIDE-1:HALF] + (WIDE-HALF)'(lower[HALF]), lower[HALF-1:0]};
    endfunction

    // Register one adder a stage, so that every stage fits a period at the slow corner; the verdict waits for the last stage
    // The offset, the denominator and the gain error take two stages each, which the verdict's wait of 6 cycles covers
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            spread_low      <= 1'b1;
            slope_low       <= 1'b1;
            offset_scaled   <= '0;
            denominator     <= '0;
            gain_error      <= '0;
            offset_lower    <= '0;
            denominator_lower <= '0;
            gain_lower      <= '0;
            gain_scaled     <= '0;
            offset_limit    <= '0;
            offset_floor    <= '0;
            gain_limit      <= '0;
            gain_floor      <= '0;
            step_wide       <= '0;
            calibration_bad <= 1'b1;
            range_bad       <= 1'b1;
        end else begin
            spread_low      <= omission_spread < (FRAMES >> 4);
            slope_low       <= ones_spread <= 0;
            offset_lower    <= lower_sum({2'b0, slope_term}, ~{2'b0, offset_low}, 1'b1);
            offset_scaled   <= upper_sum({2'b0, slope_term}, ~{2'b0, offset_low}, offset_lower);
            offset_limit    <= (signed'((2*COUNT+2)'(omission_spread)) <<< FRAMES_LOG2) >>> 4;
            offset_floor    <= -((signed'((2*COUNT+2)'(omission_spread)) <<< FRAMES_LOG2) >>> 4);
            step_wide       <= signed'((COUNT+17)'(line)) <<< (15 - FRAMES_LOG2);
            denominator_lower <= lower_sum({2'b0, tap0_term}, offset_scaled, 1'b0);
            denominator     <= upper_sum({2'b0, tap0_term}, offset_scaled, denominator_lower);
            gain_scaled     <= signed'(WIDE'(ones_spread)) <<< FRAMES_LOG2;
            gain_lower      <= lower_sum(gain_scaled, ~denominator, 1'b1);
            gain_error      <= upper_sum(gain_scaled, ~denominator, gain_lower);
            gain_limit      <= denominator >>> 4;
            gain_floor      <= -(denominator >>> 4);
            calibration_bad <= spread_low || slope_low || denominator <= 0
                               || offset_scaled > offset_limit || offset_scaled < offset_floor
                               || gain_error > gain_limit || gain_error < gain_floor;
            range_bad       <= step_wide < STEP_MIN || step_wide > STEP_MAX;
        end

    always_comb
        case (product_index)
            2'd0:    begin factor_a = COUNT'(FRAMES) - ones_low;    factor_b = COUNT'(omission_spread); end
            2'd1:    begin factor_a = COUNT'(ones_spread);          factor_b = COUNT'(FRAMES) - omitted_low; end
            default: begin factor_a = COUNT'(FRAMES) - ones_tap0;   factor_b = COUNT'(omission_spread); end
        endcase

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            phase              <= IDLE;
            setting            <= '0;
            hold               <= '0;
            frame              <= '0;
            step               <= '0;
            ones               <= '0;
            omitted            <= '0;
            owed               <= '0;
            owed_taken         <= '0;
            ones_low           <= '0;
            omitted_low        <= '0;
            ones_high          <= '0;
            omitted_high       <= '0;
            ones_tap0          <= '0;
            ones_tap32         <= '0;
            product_index      <= '0;
            judge_wait         <= '0;
            multiply_start     <= 1'b0;
            offset_low         <= '0;
            slope_term         <= '0;
            tap0_term          <= '0;
            tap                <= 1'b0;
            cal_omit           <= 1'b0;
            int_reset          <= 1'b1;
            reading_step       <= '0;
            good_reading       <= 1'b0;
            out_of_range       <= 1'b0;
            calibration_failed <= 1'b0;
        end else begin
            multiply_start     <= 1'b0;
            good_reading       <= 1'b0;
            out_of_range       <= 1'b0;
            calibration_failed <= 1'b0;
            case (phase)
                IDLE: if (start) begin
                    phase <= HOLDING;
                    hold  <= FIRST_HOLD;
                end

                // Hold C_int at vref and set the tap while int_reset is high
                HOLDING: begin
                    int_reset <= 1'b1;
                    cal_omit  <= 1'b0;
                    tap       <= (setting == 2'd3);
                    hold      <= hold - 6'd1;
                    if (hold == 6'd1) begin
                        int_reset <= 1'b0;
                        phase     <= READING;
                        frame     <= '0;
                        step      <= '0;
                        ones      <= '0;
                        omitted   <= '0;
                        owed      <= '0;
                    end
                end

                // Count from the rising edge r that lowered int_reset, with frame and step holding e - 1 = 4 frame + step at edge r + e. Edge r + 4f requests the omission of frame f, and edge r + 4f + 1 sees s(f-1) and whether that omission took effect
                READING: begin
                    step <= step + 2'd1;
                    if (step == 2'd3) begin
                        frame    <= frame + 1'b1;
                        cal_omit <= (frame + 1'b1 < FRAMES) && (add_owed || owed != '0);
                        if (add_owed)
                            owed <= owed + 1'b1;
                        owed_taken <= add_owed ? owed : owed - 1'b1;
                    end
                    if (step == 2'd0 && frame != '0) begin
                        ones <= ones_taken;
                        if (cal_omit && !chr_bit && frame < FRAMES) begin
                            omitted <= omitted_plus;
                            owed    <= owed_taken;
                        end
                        if (frame == FRAMES) begin
                            case (setting)
                                2'd0: begin ones_low  <= ones_taken; omitted_low  <= omitted; end
                                2'd1: begin ones_high <= ones_taken; omitted_high <= omitted; end
                                2'd2: ones_tap0  <= ones_taken;
                                default: ones_tap32 <= ones_taken;
                            endcase
                            int_reset <= 1'b1;
                            cal_omit  <= 1'b0;
                            hold      <= HOLD;
                            setting   <= setting + 2'd1;
                            if (setting == 2'd3) begin
                                phase          <= MULTIPLY;
                                product_index  <= '0;
                                multiply_start <= 1'b1;
                            end else begin
                                phase <= HOLDING;
                            end
                        end
                    end
                end

                MULTIPLY: if (multiply_done) begin
                    case (product_index)
                        2'd0:    offset_low <= product;
                        2'd1:    slope_term <= product;
                        default: tap0_term  <= product;
                    endcase
                    if (product_index == 2'd2) begin
                        phase      <= JUDGE;
                        judge_wait <= '0;
                    end else begin
                        product_index  <= product_index + 2'd1;
                        multiply_start <= 1'b1;
                    end
                end

                // Check offset and calibration gain within 1/16, then range-check the 32 stages
                JUDGE: begin
                    judge_wait <= judge_wait + 3'd1;
                    if (judge_wait == JUDGE_STAGES) begin
                        reading_step       <= (step_wide < 0 || step_wide > 65535) ? 16'hFFFF : 16'(step_wide);
                        calibration_failed <= calibration_bad;
                        out_of_range       <= range_bad;
                        good_reading       <= !calibration_bad && !range_bad;
                        phase              <= HOLDING;
                        setting            <= '0;
                    end
                end

                default: phase <= IDLE;
            endcase
        end

endmodule
