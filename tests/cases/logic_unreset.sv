`timescale 1ns / 1ps

// a stand-in top for the reset test's own test: trim and plate_reference_n have no reset and result is never driven
module missca_logic (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               start_row,
    input  logic               calibrate_request,
    input  logic               cmp,
    input  logic               cmp_bottom,
    input  logic               cmp_top,
    output logic               az,
    output logic               plate_supply_n,
    output logic               plate_reference_n,
    output logic               ramp_reset,
    output logic               preset,
    output logic [5:0]         trim,
    output logic               calibrated,
    output logic signed [11:0] result,
    output logic               over_range,
    output logic               under_range,
    output logic               result_valid
);

    logic        calibrating;
    logic [10:0] gray;

    assign calibrating  = 1'b0;
    assign gray         = '0;
    assign az             = 1'b0;
    assign plate_supply_n = 1'b1;
    assign ramp_reset   = 1'b1;
    assign preset       = 1'b0;
    assign calibrated   = 1'b0;
    assign over_range   = 1'b0;
    assign under_range  = 1'b0;
    assign result_valid = 1'b0;

    always_ff @(posedge clock)
        if (start_row) begin
            trim              <= 6'd32;
            plate_reference_n <= 1'b0;
        end

endmodule
