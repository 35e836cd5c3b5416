// Lock detector
`timescale 1ns / 1ps

module lock_detect (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              active,
    input  logic [5:0]        lock_units,
    input  logic signed [7:0] error_quarter,
    input  logic              one_edge,
    input  logic              word_saturated,
    input  logic [9:0]        fine_code,
    output logic              locked,
    output logic              lost,
    output logic              saturated
);

    logic        in_window, at_end;
    logic [8:0]  run;
    logic [15:0] history, history_next;
    logic [4:0]  full_scale;
    logic [2:0]  end_run;

    // Judge each filtered sample: within two steps and one divided edge in the cycle
    assign in_window = (error_quarter >= -8'sd8) && (error_quarter <= 8'sd8) && one_edge;
    assign at_end = (fine_code == 10'd0) || (fine_code == 10'd1023);
    assign history_next = {history[14:0], word_saturated};

    // Count saturated words over the last 16 cycles
    always_comb begin
        full_scale = '0;
        for (int k = 0; k < 16; k++)
            full_scale = full_scale + 5'(history_next[k]);
    end

    // Run on the falling edge with the error and count of the word captured one period earlier
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            run       <= '0;
            history   <= '0;
            end_run   <= '0;
            locked    <= 1'b0;
            lost      <= 1'b0;
            saturated <= 1'b0;
        end else begin
            lost      <= 1'b0;
            saturated <= 1'b0;
            if (!active) begin
                run     <= '0;
                history <= '0;
                end_run <= '0;
                locked  <= 1'b0;
            end else if (!locked) begin
                run <= in_window ? run + 9'd1 : '0;
                if (in_window && run + 9'd1 >= {lock_units, 3'b000}) begin
                    locked  <= 1'b1;
                    history <= '0;
                end

                // Count a code held at either end while tracking
                end_run <= at_end ? ((end_run == 3'd4) ? end_run : end_run + 3'd1) : '0;
                if (at_end && end_run == 3'd3)
                    saturated <= 1'b1;
            end else begin
                // Drop lock only on a real loss: a slip, 4 saturated words in 16 cycles or a code at either end
                // The window of two steps serves acquisition alone, because the DCO's phase noise crosses it in lock
                history <= history_next;
                if (full_scale >= 5'd4 || !one_edge || at_end) begin
                    locked    <= 1'b0;
                    lost      <= 1'b1;
                    saturated <= at_end;
                    run       <= '0;
                    history   <= '0;
                end
            end
        end

endmodule
