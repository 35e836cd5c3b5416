// Divided edge window
`timescale 1ns / 1ps

module edge_window #(
    parameter int WIDTH  = 10,
    parameter int SETTLE = 4
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [8:0]       cycles,
    input  logic [WIDTH-1:0] count,
    output logic [WIDTH-1:0] edges,
    output logic             done
);

    logic [2:0]       settling;
    logic [8:0]       remaining;
    logic [WIDTH-1:0] first;
    logic             running;

    // Wait out the dead cycles after a band, code or ratio change, then difference the count over the window
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            settling  <= '0;
            remaining <= '0;
            first     <= '0;
            running   <= 1'b0;
            edges     <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                settling <= 3'(SETTLE);
                running  <= 1'b0;
            end else if (settling != '0) begin
                settling <= settling - 3'd1;
                if (settling == 3'd1) begin
                    first     <= count;
                    remaining <= cycles;
                    running   <= 1'b1;
                end
            end else if (running) begin
                remaining <= remaining - 9'd1;
                if (remaining == 9'd1) begin
                    edges   <= count - first;
                    done    <= 1'b1;
                    running <= 1'b0;
                end
            end
        end

endmodule
