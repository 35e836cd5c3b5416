// DCO gain reader
`timescale 1ns / 1ps

module gain_reader #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             cancel,
    input  logic [4:0]       ratio,
    input  logic [5:0]       compare_units,
    input  logic [5:0]       gain_units,
    input  logic [WIDTH-1:0] band_count,
    input  logic [15:0]      nominal_gain,
    input  logic [WIDTH-1:0] count,
    output logic [9:0]       code,
    output logic [15:0]      gain_inverse,
    output logic [9:0]       preset_code,
    output logic             done,
    output logic             failed
);

    // Read at codes 20% of the range either side of the prediction, 410 codes apart
    localparam logic [9:0] SPAN = 10'd205;
    localparam logic [9:0] LOW_LIMIT = SPAN;
    localparam logic [9:0] HIGH_LIMIT = 10'd1023 - SPAN;

    typedef enum logic [2:0] {IDLE, PRODUCT, PREDICT, COUNT_LOW, COUNT_HIGH, SLOPE, GAIN, PRESET} phase_t;

    phase_t           phase;
    logic [WIDTH-1:0] edges;
    logic signed [WIDTH+9:0] weighted, low_weighted;
    logic [9:0]       predicted;
    logic             window_start, window_done;
    logic             divide_start, divide_done;
    logic [31:0]      dividend;
    logic [15:0]      quotient;
    logic [15:0]      divisor;
    logic             above;
    logic [10:0]      compare_target;
    logic [19:0]      gain_target, square;
    logic [31:0]      gain_numerator;
    logic [11:0]      band_magnitude;
    logic [20:0]      preset_magnitude;
    logic [31:0]      preset_high, preset_low, preset_product, preset_dividend, half_delta;
    logic [16:0]      preset_lower, dividend_lower;
    logic             band_above, preset_above;
    logic signed [WIDTH+10:0] delta;
    logic             multiply_start, multiply_done;
    logic [31:0]      product;


    // Form the targets and offsets ahead of their use, one operation a stage, because their inputs settle long before
    // Weighted counts of a window of W = 8 U cycles hold the rate times (W/2)^2 = 16 U^2, so N f_ref weighs 2 N U^2 at ratio 8
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            compare_target   <= '0;
            band_magnitude   <= '0;
            band_above       <= 1'b0;
            square           <= '0;
            gain_target      <= '0;
            gain_numerator   <= '0;
            preset_magnitude <= '0;
            preset_above     <= 1'b0;
            preset_high      <= '0;
            preset_low       <= '0;
            preset_product   <= '0;
            preset_dividend  <= '0;
            preset_lower     <= '0;
            dividend_lower   <= '0;
            delta            <= '0;
        end else begin
            delta            <= (WIDTH+11)'(weighted) - (WIDTH+11)'(low_weighted);
            compare_target   <= 11'(ratio) * 11'(compare_units);
            band_above       <= 12'(compare_target) >= 12'(band_count);
            band_magnitude   <= (12'(compare_target) >= 12'(band_count)) ? 12'(compare_target) - 12'(band_count)
                                                                         : 12'(band_count) - 12'(compare_target);
            square           <= 20'(gain_units) * 20'(gain_units);
            gain_target      <= 20'(ratio) * square * 20'd2;
            gain_numerator   <= 32'd52480 * 32'(square);
            preset_above     <= signed'((WIDTH+11)'(gain_target)) >= (WIDTH+11)'(low_weighted);
            preset_magnitude <= (signed'((WIDTH+11)'(gain_target)) >= (WIDTH+11)'(low_weighted))
                                ? 21'(signed'((WIDTH+11)'(gain_target)) - (WIDTH+11)'(low_weighted))
                                : 21'((WIDTH+11)'(low_weighted) - signed'((WIDTH+11)'(gain_target)));

            // Form the interpolation's dividend 410 m + delta / 2 ahead of its use, 410 = 256 + 128 + 16 + 8 + 2
            // 410 m takes three stages during the second window, as m is fixed from the end of the first; each sum of
            // two wide operands takes two stages, the lower half with its carry first. The half difference joins last, in
            // the two edges after the second window ends, so the dividend is ready when a saturating division, the quickest, ends.
            preset_high      <= (32'(preset_magnitude) << 8) + (32'(preset_magnitude) << 7) + (32'(preset_magnitude) << 4);
            preset_low       <= (32'(preset_magnitude) << 3) + (32'(preset_magnitude) << 1);
            preset_lower     <= {1'b0, preset_high[15:0]} + {1'b0, preset_low[15:0]};
            preset_product   <= {preset_high[31:16] + preset_low[31:16] + 16'(preset_lower[16]), preset_lower[15:0]};
            dividend_lower   <= {1'b0, preset_product[15:0]} + {1'b0, half_delta[15:0]};
            preset_dividend  <= {preset_product[31:16] + half_delta[31:16] + 16'(dividend_lower[16]), dividend_lower[15:0]};
        end

    assign half_delta = 32'(delta >>> 1);

    serial_multiplier #(.WIDTH(16)) multiplier (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .start   (multiply_start),
        .cancel  (cancel),
        .a       (16'(band_magnitude)),
        .b       (nominal_gain),
        .product (product),
        .done    (multiply_done)
    );

    edge_window #(.WIDTH(WIDTH)) window (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .start    (window_start),
        .cancel   (cancel),
        .cycles   ({gain_units, 3'b000}),
        .count    (count),
        .edges    (edges),
        .weighted (weighted),
        .done     (window_done)
    );

    serial_divider #(.DIVIDEND(32), .DIVISOR(16), .QUOTIENT(16)) divider (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .cancel   (cancel),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .done     (divide_done)
    );

    // Clamp a signed code to the fine range
    function automatic logic [9:0] clamp(input logic signed [33:0] value, input logic [9:0] low, input logic [9:0] high);
        if (value < signed'({24'b0, low}))
            return low;
        else if (value > signed'({24'b0, high}))
            return high;
        else
            return value[9:0];
    endfunction

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= IDLE;
            low_weighted <= '0;
            predicted    <= 10'd512;
            code         <= 10'd512;
            gain_inverse <= '0;
            preset_code  <= 10'd512;
            above        <= 1'b0;
            window_start <= 1'b0;
            divide_start <= 1'b0;
            multiply_start <= 1'b0;
            dividend     <= '0;
            divisor      <= '0;
            done         <= 1'b0;
            failed       <= 1'b0;
        end else begin
            window_start   <= 1'b0;
            divide_start   <= 1'b0;
            multiply_start <= 1'b0;
            done           <= 1'b0;
            if (cancel) begin
                phase <= IDLE;
            end else if (start) begin
                // Predict the lock code from the band count with the nominal gain (1/64 code a unit of f_ref)
                phase          <= PRODUCT;
                failed         <= 1'b0;
                above          <= band_above;
                multiply_start <= 1'b1;
            end else begin
                case (phase)
                    PRODUCT: if (multiply_done) begin
                        dividend     <= product;
                        divisor      <= {4'b0, compare_units, 6'b0};
                        divide_start <= 1'b1;
                        phase        <= PREDICT;
                    end

                    PREDICT: if (divide_done) begin
                        predicted    <= clamp(above ? 34'sd512 + signed'({18'b0, quotient}) : 34'sd512 - signed'({18'b0, quotient}), LOW_LIMIT, HIGH_LIMIT);
                        code         <= clamp(above ? 34'sd512 + signed'({18'b0, quotient}) : 34'sd512 - signed'({18'b0, quotient}), LOW_LIMIT, HIGH_LIMIT) - SPAN;
                        phase        <= COUNT_LOW;
                        window_start <= 1'b1;
                    end

                    COUNT_LOW: if (window_done) begin
                        low_weighted <= weighted;
                        code         <= predicted + SPAN;
                        phase        <= COUNT_HIGH;
                        window_start <= 1'b1;
                    end

                    // Take 410 codes over the rate difference as the inverse gain: 64 x 410 x 2 U^2 over the weighted difference
                    COUNT_HIGH: if (window_done) begin
                        code  <= predicted;
                        phase <= SLOPE;
                    end

                    SLOPE: begin
                        if (delta <= 0) begin
                            failed       <= 1'b1;
                            gain_inverse <= nominal_gain;
                            preset_code  <= predicted;
                            phase        <= IDLE;
                            done         <= 1'b1;
                        end else begin
                            dividend     <= gain_numerator;
                            divisor      <= (delta > 65535) ? 16'hFFFF : 16'(delta);
                            divide_start <= 1'b1;
                            phase        <= GAIN;
                        end
                    end

                    // Interpolate the code at N f_ref between the two counts, rounded
                    GAIN: if (divide_done) begin
                        gain_inverse <= (quotient == '0) ? 16'd1 : quotient;
                        above        <= preset_above;
                        dividend     <= preset_dividend;
                        divisor      <= (delta > 65535) ? 16'hFFFF : 16'(delta);
                        divide_start <= 1'b1;
                        phase        <= PRESET;
                    end

                    PRESET: if (divide_done) begin
                        preset_code <= clamp(above ? signed'({24'b0, predicted - SPAN}) + signed'({18'b0, quotient})
                                                   : signed'({24'b0, predicted - SPAN}) - signed'({18'b0, quotient}), 10'd0, 10'd1023);
                        phase       <= IDLE;
                        done        <= 1'b1;
                    end

                    default: phase <= IDLE;
                endcase
            end
        end

endmodule
