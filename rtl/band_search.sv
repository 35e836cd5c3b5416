// Band search
`timescale 1ns / 1ps

module band_search #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [4:0]       ratio,
    input  logic [5:0]       band_units,
    input  logic [5:0]       compare_units,
    input  logic [WIDTH-1:0] count,
    output logic [4:0]       band,
    output logic [WIDTH-1:0] band_count,
    output logic             done,
    output logic             failed
);

    typedef enum logic [1:0] {IDLE, SEARCH, CHOSEN, NEIGHBOUR} phase_t;

    phase_t           phase;
    logic [2:0]       bit_index;
    logic [4:0]       result, chosen;
    logic [WIDTH-1:0] chosen_count, edges;
    logic             window_start, window_done;
    logic [10:0]      band_target, compare_target;
    logic [8:0]       window_cycles;
    logic             keep;
    logic [10:0]      chosen_distance, neighbour_distance;

    // Expect N/8 divided edges a reference cycle at ratio 8, that is N per unit of 8 cycles
    assign band_target    = 11'(ratio) * 11'(band_units);
    assign compare_target = 11'(ratio) * 11'(compare_units);
    assign window_cycles  = (phase == SEARCH) ? {band_units, 3'b000} : {compare_units, 3'b000};
    assign keep = 11'(edges) >= band_target;

    // Measure distances from the target of the comparison window
    assign chosen_distance    = distance(11'(chosen_count), compare_target);
    assign neighbour_distance = distance(11'(edges), compare_target);

    function automatic logic [10:0] distance(input logic [10:0] value, input logic [10:0] target);
        return (value >= target) ? value - target : target - value;
    endfunction

    edge_window #(.WIDTH(WIDTH)) window (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .start    (window_start),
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
            band         <= 5'd16;
            band_count   <= '0;
            window_start <= 1'b0;
            done         <= 1'b0;
            failed       <= 1'b0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;
            if (start) begin
                phase        <= SEARCH;
                bit_index    <= 3'd4;
                result       <= '0;
                band         <= 5'd16;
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

                    // Compare the chosen band with its neighbour on the other side of the target
                    CHOSEN: begin
                        chosen_count <= edges;
                        if (11'(edges) >= compare_target && chosen != 5'd31) begin
                            phase        <= NEIGHBOUR;
                            band         <= chosen + 5'd1;
                            window_start <= 1'b1;
                        end else if (11'(edges) < compare_target && chosen != 5'd0) begin
                            phase        <= NEIGHBOUR;
                            band         <= chosen - 5'd1;
                            window_start <= 1'b1;
                        end else begin
                            phase      <= IDLE;
                            band_count <= edges;
                            failed     <= 11'(edges) != compare_target;
                            done       <= 1'b1;
                        end
                    end

                    NEIGHBOUR: begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        if (neighbour_distance < chosen_distance) begin
                            band_count <= edges;
                        end else begin
                            band       <= chosen;
                            band_count <= chosen_count;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end

endmodule
