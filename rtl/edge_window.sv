// Divided edge window
`timescale 1ns / 1ps

module edge_window #(
    parameter int WIDTH  = 10,
    parameter int SETTLE = 4
) (
    input  logic                    ref_clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic                    cancel,
    input  logic [8:0]              cycles,
    input  logic [WIDTH-1:0]        count,
    output logic [WIDTH-1:0]        edges,
    output logic signed [WIDTH+9:0] weighted,
    output logic                    done
);

    logic [2:0]       settling;
    logic [8:0]       index;
    logic [WIDTH-1:0] sampled, first, relative;
    logic             running;
    logic signed [WIDTH+9:0] sum;

    // Take the count on the rising edge first, so that the Gray decode alone crosses the half period from the falling edge
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            sampled <= '0;
        else
            sampled <= count;

    assign relative = sampled - first;

    // Wait out the dead cycles after a band, code or ratio change, then difference the count over the window
    // Also sum the samples of the second half less those of the first, which gives the rate times (W/2)^2 with far less quantisation than the difference of two counts
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            settling <= '0;
            index    <= '0;
            first    <= '0;
            running  <= 1'b0;
            sum      <= '0;
            edges    <= '0;
            weighted <= '0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (cancel) begin
                settling <= '0;
                running  <= 1'b0;
            end else if (start) begin
                settling <= 3'(SETTLE);
                running  <= 1'b0;
            end else if (settling != '0) begin
                settling <= settling - 3'd1;
                if (settling == 3'd1) begin
                    first   <= sampled;
                    index   <= 9'd1;
                    sum     <= '0;
                    running <= 1'b1;
                end
            end else if (running) begin
                index <= index + 9'd1;
                if (index < {1'b0, cycles[8:1]})
                    sum <= sum - signed'((WIDTH+10)'(relative));
                else if (index < cycles)
                    sum <= sum + signed'((WIDTH+10)'(relative));
                if (index == cycles) begin
                    edges    <= relative;
                    weighted <= sum;
                    done     <= 1'b1;
                    running  <= 1'b0;
                end
            end
        end

endmodule
