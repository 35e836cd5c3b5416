// Start-up sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter logic [2:0] RESET_STATE = 3'd0,
    parameter int         RESET_BAND  = 16,
    parameter int         RESET_CODE  = 512,
    parameter int         RESET_RATIO = 16,
    parameter int         RESET_GAIN  = 13653,
    parameter bit         RESET_CHARACTERIZE = 1'b0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        manual,
    input  logic        restart,
    input  logic [4:0]  ratio,
    input  logic [5:0]  bias_units,
    input  logic [4:0]  manual_band,
    input  logic [9:0]  manual_preset,
    input  logic [4:0]  search_band,
    input  logic [9:0]  search_code,
    input  logic        search_done,
    input  logic        search_failed,
    input  logic [9:0]  gain_code,
    input  logic        gain_done,
    input  logic [9:0]  gain_preset,
    input  logic [15:0] gain_found,
    input  logic        normalised,
    input  logic        lock_acquired,
    input  logic        lock_lost,
    input  logic        code_saturated,
    input  logic [9:0]  fine_code,
    output logic [2:0]  state,
    output logic [4:0]  band,
    output logic [4:0]  divide_ratio,
    output logic        preset,
    output logic [9:0]  preset_code,
    output logic        filter_enable,
    output logic [15:0] gain_inverse,
    output logic        cancel,
    output logic        search_start,
    output logic        gain_start,
    output logic        characterize,
    output logic        locked
);

    localparam logic [2:0] RESET       = 3'd0;
    localparam logic [2:0] BIAS_WAIT   = 3'd1;
    localparam logic [2:0] BAND_SEARCH = 3'd2;
    localparam logic [2:0] GAIN_READ   = 3'd3;
    localparam logic [2:0] PRESET      = 3'd4;
    localparam logic [2:0] TRACK       = 3'd5;
    localparam logic [2:0] LOCKED      = 3'd6;
    localparam logic [2:0] SEARCH_FAILED = 3'd7;

    localparam logic [4:0] SEARCH_RATIO = 5'd8;
    localparam logic [9:0] PULL_IN_SPAN = 10'd205;

    logic [8:0] wait_count;
    logic       wait_over, restart_now, to_search, to_manual, strayed;

    // Bounds of a pull-in as masks over the upper five and the lower five bits of the fine code
    localparam logic [191:0] RESET_BOUNDS = pull_in_bounds(10'(RESET_CODE));

    logic [31:0] high_above, high_equal, high_low_above, low_below, low_equal, low_low_below;
    logic [4:0]  code_upper, code_lower;
    logic [9:0]  code_seen;

    // Leave the filter free only while tracking
    assign preset        = (state != TRACK) && (state != LOCKED);
    assign filter_enable = (state == TRACK) || (state == LOCKED);

    // Decide restarts ahead of the state update, and cancel every window, count and done pulse in flight with them
    assign wait_over = (wait_count == 9'd1) || (wait_count == 9'd0);

    // Give up a pull-in whose code has moved a fifth of the range, at least one band step, and search again
    // Judge the code from a copy taken on the rising edge, a reference period before the decision, so that no path
    // runs in half a period from the filter's register through the check into the restart and its cancel fan-out.
    // Look the copy up in masks of the bounds, formed when TRACK begins, so that the check is no carry chain.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            code_seen <= 10'(RESET_CODE);
        else
            code_seen <= fine_code;

    assign {code_upper, code_lower} = code_seen;
    assign strayed = (state == TRACK)
                     && (high_above[code_upper] || (high_equal[code_upper] && high_low_above[code_lower])
                         || low_below[code_upper] || (low_equal[code_upper] && low_low_below[code_lower]));

    // Form the masks of the codes above start + 205 and below start - 205
    function automatic logic [191:0] pull_in_bounds(input logic [9:0] start);
        logic [10:0]        high;
        logic signed [11:0] low;
        logic [31:0]        high_above, high_equal, high_low_above, low_below, low_equal, low_low_below;
        high = 11'(start) + 11'(PULL_IN_SPAN);
        low  = signed'(12'(start)) - signed'(12'(PULL_IN_SPAN));
        for (int v = 0; v < 32; v++) begin
            high_above[v]     = 6'(v) > high[10:5];
            high_equal[v]     = 6'(v) == high[10:5];
            high_low_above[v] = 5'(v) > high[4:0];
            low_below[v]      = !low[11] && 6'(v) < 6'(low[10:5]);
            low_equal[v]      = !low[11] && 6'(v) == 6'(low[10:5]);
            low_low_below[v]  = 5'(v) < low[4:0];
        end
        return {high_above, high_equal, high_low_above, low_below, low_equal, low_low_below};
    endfunction

    assign restart_now = ((state == BAND_SEARCH || state == GAIN_READ || state == PRESET || state == SEARCH_FAILED) && restart)
                         || ((state == TRACK || state == LOCKED) && (restart || code_saturated))
                         || strayed;
    assign to_search = enable && ((state == BIAS_WAIT && wait_over) || (restart_now && !manual));
    assign to_manual = enable && ((state == RESET && manual) || (restart_now && manual));
    assign cancel    = !enable || restart_now;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state        <= RESET_STATE;
            band         <= 5'(RESET_BAND);
            divide_ratio <= 5'(RESET_RATIO);
            preset_code  <= 10'(RESET_CODE);
            gain_inverse <= 16'(RESET_GAIN);
            {high_above, high_equal, high_low_above, low_below, low_equal, low_low_below} <= RESET_BOUNDS;
            wait_count   <= '0;
            search_start <= 1'b0;
            gain_start   <= 1'b0;
            characterize <= RESET_CHARACTERIZE;
            locked       <= 1'b0;
        end else begin
            search_start <= 1'b0;
            gain_start   <= 1'b0;
            if (wait_count != '0)
                wait_count <= wait_count - 9'd1;

            if (!enable) begin
                state        <= RESET;
                locked       <= 1'b0;
                divide_ratio <= ratio;
                preset_code  <= 10'd512;
            end else if (to_search) begin
                // Start the characterizer when the bias has settled, beside the band search
                characterize <= 1'b1;
                locked       <= 1'b0;
                state        <= BAND_SEARCH;
                divide_ratio <= SEARCH_RATIO;
                preset_code  <= 10'd512;
                search_start <= 1'b1;
            end else if (to_manual) begin
                characterize <= 1'b1;
                locked       <= 1'b0;
                state        <= PRESET;
                band         <= manual_band;
                preset_code  <= manual_preset;
                divide_ratio <= ratio;
                wait_count   <= 9'd2;
            end else begin
                case (state)
                    // Wait for the bias at the ratio in RATIO, which a write during reset may have changed
                    RESET: begin
                        state        <= BIAS_WAIT;
                        divide_ratio <= ratio;
                        wait_count   <= {bias_units, 3'b000};
                    end

                    BAND_SEARCH: begin
                        band        <= search_band;
                        preset_code <= search_code;
                        if (search_done && search_failed) begin
                            state        <= SEARCH_FAILED;
                            divide_ratio <= ratio;
                        end else if (search_done) begin
                            state      <= GAIN_READ;
                            gain_start <= 1'b1;
                        end
                    end

                    GAIN_READ: begin
                        preset_code <= gain_code;
                        if (gain_done) begin
                            state        <= PRESET;
                            preset_code  <= gain_preset;
                            gain_inverse <= gain_found;
                            divide_ratio <= ratio;
                            wait_count   <= 9'd2;
                        end
                    end

                    // Close the loop once the ratio has settled and the filter holds the new normalisation
                    PRESET: if (wait_over && normalised) begin
                        state      <= TRACK;
                        {high_above, high_equal, high_low_above, low_below, low_equal, low_low_below} <= pull_in_bounds(preset_code);
                    end

                    TRACK: if (lock_acquired) begin
                        state  <= LOCKED;
                        locked <= 1'b1;
                    end

                    // Pull in from the present band and code after a loss of lock inside the fine range, the code as copied a period ago
                    LOCKED: if (lock_lost) begin
                        state      <= TRACK;
                        {high_above, high_equal, high_low_above, low_below, low_equal, low_low_below} <= pull_in_bounds(code_seen);
                        locked     <= 1'b0;
                    end

                    // Hold the end band at its end code until a ratio write or a disable
                    SEARCH_FAILED: ;

                    BIAS_WAIT: ;

                endcase
            end
        end

endmodule
