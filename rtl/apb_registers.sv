// APB register block
`timescale 1ns / 1ps

module apb_registers #(
    parameter logic [31:0] CTRL_RESET          = 32'h0000_000F,
    parameter int          RATIO_RESET         = 16,
    parameter int          NORM_TYP_RESET      = 2621,
    parameter logic [31:0] GAINS_RESET         = {16'd524, 16'd8847},
    parameter logic [31:0] WINDOWS_RESET       = 32'h0461_0104,
    parameter int          MANUAL_BAND_RESET   = 16,
    parameter int          MANUAL_PRESET_RESET = 512,
    parameter int          MANUAL_STEP_RESET   = 2621,
    parameter int          MANUAL_GAIN_RESET   = 13653
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [5:0]  ctrl,
    output logic [4:0]  ratio,
    output logic        ratio_written,
    output logic [15:0] norm_typ,
    output logic [15:0] prop_gain,
    output logic [15:0] int_gain,
    output logic [5:0]  bias_units,
    output logic [5:0]  band_units,
    output logic [5:0]  compare_units,
    output logic [5:0]  gain_units,
    output logic [5:0]  lock_units,
    output logic [10:0] band_target,
    output logic [10:0] compare_target,
    output logic [4:0]  manual_band,
    output logic [9:0]  manual_preset,
    output logic [15:0] manual_step,
    output logic [15:0] manual_gain,

    input  logic        locked,
    input  logic        provisional,
    input  logic        fallback,
    input  logic        set_out_of_range,
    input  logic        set_calibration_failed,
    input  logic        band_search_failed,
    input  logic        gain_read_failed,
    input  logic        pll_reset,
    input  logic [2:0]  state,
    input  logic [4:0]  band,
    input  logic [9:0]  fine_code,
    input  logic [15:0] step_in_use,
    input  logic [15:0] gain_in_use,
    output logic        out_of_range,
    output logic        calibration_failed
);

    localparam logic [7:0] CTRL        = 8'h00;
    localparam logic [7:0] RATIO       = 8'h04;
    localparam logic [7:0] NORM_TYP    = 8'h08;
    localparam logic [7:0] GAINS       = 8'h0C;
    localparam logic [7:0] WINDOWS     = 8'h10;
    localparam logic [7:0] MANUAL      = 8'h14;
    localparam logic [7:0] MANUAL_NORM = 8'h18;
    localparam logic [7:0] STATUS      = 8'h1C;
    localparam logic [7:0] READOUT     = 8'h20;
    localparam logic [7:0] READOUT_NORM = 8'h24;
    localparam logic [2:0] RESET_STATE  = 3'd0;

    // Accept the typical step ratio of 15 ps to 90 ps a stage and windows of 16 to 192 cycles
    localparam logic [15:0] STEP_MIN = 16'd983;
    localparam logic [15:0] STEP_MAX = 16'd5898;
    localparam logic [5:0]  WINDOW_MIN = 6'd2;
    localparam logic [5:0]  WINDOW_MAX = 6'd24;

    // Take the band search's targets of N edges a unit of 8 cycles from the reset values
    localparam logic [4:0]  RESET_RATIO = 5'(RATIO_RESET);
    localparam logic [10:0] RESET_BAND_TARGET = 11'(RESET_RATIO) * 11'(WINDOWS_RESET[11:6]);
    localparam logic [10:0] RESET_COMPARE_TARGET = 11'(RESET_RATIO) * 11'(WINDOWS_RESET[17:12]);

    logic access, writing, known, legal, write_refused;
    logic [2:0] state_shown;

    // Answer every transfer in its first access phase
    // pready and pslverr depend on the bus inputs alone, so that no reset reaches them.
    assign pready  = 1'b1;
    assign access  = psel && penable;
    assign writing = access && pwrite;

    // Split the write data into the fields of the registers
    logic [4:0]  field_ratio;
    logic [15:0] field_low, field_high;
    logic [5:0]  field_bias, field_band, field_compare, field_gain, field_lock;

    assign field_ratio = pwdata[4:0];
    assign field_low   = pwdata[15:0];
    assign field_high  = pwdata[31:16];
    assign {field_lock, field_gain, field_compare, field_band, field_bias} = pwdata[29:0];

    // Check the address and every field of the write against its legal range
    always_comb begin
        known = 1'b1;
        legal = 1'b1;
        case (paddr)
            CTRL, STATUS, MANUAL: ;
            RATIO:       legal = field_ratio >= 5'd14 && field_ratio <= 5'd18;
            NORM_TYP:    legal = field_low >= STEP_MIN && field_low <= STEP_MAX;
            GAINS:       legal = field_low != 16'd0 && field_low <= 16'd32767 && field_high <= 16'd8191;
            WINDOWS:     legal = field_bias != 6'd0 && field_lock != 6'd0
                                 && field_band >= WINDOW_MIN && field_band <= WINDOW_MAX
                                 && field_compare >= WINDOW_MIN && field_compare <= WINDOW_MAX
                                 && field_gain >= WINDOW_MIN && field_gain <= WINDOW_MAX;
            MANUAL_NORM: legal = field_low >= STEP_MIN && field_low <= STEP_MAX && field_high != 16'd0;
            READOUT, READOUT_NORM: legal = 1'b0;
            default:     known = 1'b0;
        endcase
    end

    assign pslverr = access && (!known || (pwrite && !legal));

    // Write accepted fields; clear sticky status bits on a 1
    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            ctrl               <= CTRL_RESET[5:0];
            ratio              <= RESET_RATIO;
            band_target        <= RESET_BAND_TARGET;
            compare_target     <= RESET_COMPARE_TARGET;
            ratio_written      <= 1'b0;
            norm_typ           <= 16'(NORM_TYP_RESET);
            {int_gain, prop_gain} <= GAINS_RESET;
            {lock_units, gain_units, compare_units, band_units, bias_units} <= WINDOWS_RESET[29:0];
            manual_band        <= 5'(MANUAL_BAND_RESET);
            manual_preset      <= 10'(MANUAL_PRESET_RESET);
            manual_step        <= 16'(MANUAL_STEP_RESET);
            manual_gain        <= 16'(MANUAL_GAIN_RESET);
            write_refused      <= 1'b0;
            out_of_range       <= 1'b0;
            calibration_failed <= 1'b0;
        end else begin
            ratio_written <= 1'b0;
            if (writing && known && !legal)
                write_refused <= 1'b1;
            if (writing && !known)
                write_refused <= 1'b1;
            if (set_out_of_range)
                out_of_range <= 1'b1;
            if (set_calibration_failed)
                calibration_failed <= 1'b1;
            if (writing && known && legal)
                case (paddr)
                    CTRL:        ctrl <= pwdata[5:0];
                    RATIO: begin
                        ratio          <= field_ratio;
                        ratio_written  <= 1'b1;
                        band_target    <= 11'(field_ratio) * 11'(band_units);
                        compare_target <= 11'(field_ratio) * 11'(compare_units);
                    end
                    NORM_TYP:    norm_typ <= pwdata[15:0];
                    GAINS:       {int_gain, prop_gain} <= pwdata;
                    WINDOWS: begin
                        {lock_units, gain_units, compare_units, band_units, bias_units} <= pwdata[29:0];
                        band_target    <= 11'(ratio) * 11'(field_band);
                        compare_target <= 11'(ratio) * 11'(field_compare);
                    end
                    MANUAL: begin
                        manual_band   <= pwdata[4:0];
                        manual_preset <= pwdata[25:16];
                    end
                    MANUAL_NORM: {manual_gain, manual_step} <= pwdata;
                    STATUS: begin
                        if (pwdata[3] && !set_out_of_range)
                            out_of_range <= 1'b0;
                        if (pwdata[4] && !set_calibration_failed)
                            calibration_failed <= 1'b0;
                        if (pwdata[5])
                            write_refused <= 1'b0;
                    end
                    default: ;
                endcase
        end

    // Show RESET while the PLL's reset is held, whatever the sequencer's own reset state
    assign state_shown = pll_reset ? RESET_STATE : state;

    // Read back every register
    always_comb
        case (paddr)
            CTRL:         prdata = {26'b0, ctrl};
            RATIO:        prdata = {27'b0, ratio};
            NORM_TYP:     prdata = {16'b0, norm_typ};
            GAINS:        prdata = {int_gain, prop_gain};
            WINDOWS:      prdata = {2'b0, lock_units, gain_units, compare_units, band_units, bias_units};
            MANUAL:       prdata = {6'b0, manual_preset, 11'b0, manual_band};
            MANUAL_NORM:  prdata = {manual_gain, manual_step};
            STATUS:       prdata = {21'b0, state_shown, gain_read_failed, band_search_failed, write_refused, calibration_failed,
                                    out_of_range, fallback, provisional, locked};
            READOUT:      prdata = {6'b0, fine_code, 11'b0, band};
            READOUT_NORM: prdata = {gain_in_use, step_in_use};
            default:      prdata = 32'b0;
        endcase

endmodule
