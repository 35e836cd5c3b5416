// Band search
`timescale 1ns / 1ps

module band_search #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             cancel,
    input  logic [5:0]       band_units,
    input  logic [5:0]       compare_units,
    input  logic [10:0]      band_target,
    input  logic [10:0]      compare_target,
    input  logic [WIDTH-1:0] count,
    output logic [4:0]       band,
    output logic [9:0]       code,
    output logic [WIDTH-1:0] band_count,
    output logic             done,
    output logic             failed
);

    typedef enum logic [2:0] {IDLE, SEARCH, CHOSEN, NEIGHBOUR, REACH} phase_t;

    phase_t           phase;
    logic [2:0]       bit_index;
    logic [4:0]       result, chosen;
    logic [WIDTH-1:0] chosen_count, edges;
    logic             window_start, window_done;
    logic [8:0]       window_cycles;
    logic             keep;
    logic [10:0]      chosen_distance, neighbour_distance;
    logic [4:0]       final_band;
    logic [WIDTH-1:0] final_count;
    logic             too_fast, too_slow, reach_fast, out_of_reach;

    // Expect N/8 divided edges a reference cycle at ratio 8, that is N per unit of 8 cycles, as the register block's targets hold
    assign window_cycles  = (phase == SEARCH) ? {band_units, 3'b000} : {compare_units, 3'b000};
    assign keep = 11'(edges) >= band_target;

    // Measure distances from the target of the comparison window
    assign chosen_distance    = distance(11'(chosen_count), compare_target);
    assign neighbour_distance = distance(11'(edges), compare_target);

    // Pick the band that ends the comparison, and see whether an end band still misses the target at mid-code
    always_comb begin
        final_band  = chosen;
        final_count = chosen_count;
        if (phase == NEIGHBOUR && neighbour_distance < chosen_distance) begin
            final_band  = band;
            final_count = edges;
        end else if (phase == CHOSEN) begin
            final_count = edges;
        end
    end

    assign too_fast = (final_band == 5'd31) && (11'(final_count) > compare_target);
    assign too_slow = (final_band == 5'd0) && (11'(final_count) < compare_target);
    assign out_of_reach = reach_fast ? (11'(edges) > compare_target) : (11'(edges) < compare_target);

    function automatic logic [10:0] distance(input logic [10:0] value, input logic [10:0] target);
        return (value >= target) ? value - target : target - value;
    endfunction

    edge_window #(.WIDTH(WIDTH)) window (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .start    (window_start),
        .cancel   (cancel),
        .cycles   (window_cycles),
        .count    (count),
        .edges    (edges),
        .weighted (),
        .done     (window_done)
    );

    // Search from the top bit down, keeping a trial band that is still fast enough, because a higher band is slower
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= IDLE;
            bit_index    <= '0;
            result       <= '0;
            chosen       <= '0;
            chosen_count <= '0;
            reach_fast   <= 1'b0;
            band         <= 5'd16;
            code         <= 10'd512;
            band_count   <= '0;
            window_start <= 1'b0;
            done         <= 1'b0;
            failed       <= 1'b0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;
            if (cancel) begin
                phase <= IDLE;
                code  <= 10'd512;
            end else if (start) begin
                phase        <= SEARCH;
                bit_index    <= 3'd4;
                result       <= '0;
                band         <= 5'd16;
                code         <= 10'd512;
                failed       <= 1'b0;
                window_start <= 1'b1;
            end else if (window_done) begin
                case (phase)
                    SEARCH: begin
                        if (keep)
                            result <= band;
                        if (bit_index == 3'd0) begin
                            phase        <= CHOSEN;
                            band         <= keep ? band : result;
                            chosen       <= keep ? band : result;
                            window_start <= 1'b1;
                        end else begin
                            bit_index    <= bit_index - 3'd1;
                            band         <= (keep ? band : result) | (5'd1 << (bit_index - 3'd1));
                            window_start <= 1'b1;
                        end
                    end

                    // Compare the chosen band with its neighbour on the other side of the target, then end the search
                    CHOSEN, NEIGHBOUR: begin
                        chosen_count <= (phase == CHOSEN) ? edges : chosen_count;
                        if (phase == CHOSEN && 11'(edges) >= compare_target && chosen != 5'd31) begin
                            phase        <= NEIGHBOUR;
                            band         <= chosen + 5'd1;
                            window_start <= 1'b1;
                        end else if (phase == CHOSEN && 11'(edges) < compare_target && chosen != 5'd0) begin
                            phase        <= NEIGHBOUR;
                            band         <= chosen - 5'd1;
                            window_start <= 1'b1;
                        end else if (too_fast || too_slow) begin
                            // Count an end band that misses at mid-code once more at the end code nearest the target
                            phase        <= REACH;
                            band         <= final_band;
                            band_count   <= final_count;
                            code         <= too_fast ? 10'd0 : 10'd1023;
                            reach_fast   <= too_fast;
                            window_start <= 1'b1;
                        end else begin
                            phase      <= IDLE;
                            band       <= final_band;
                            band_count <= final_count;
                            done       <= 1'b1;
                        end
                    end

                    // Fail only when the end band misses the target over its whole fine range, and keep the end code then
                    REACH: begin
                        phase  <= IDLE;
                        failed <= out_of_reach;
                        code   <= out_of_reach ? code : 10'd512;
                        done   <= 1'b1;
                    end

                    default: phase <= IDLE;
                endcase
            end
        end

endmodule
