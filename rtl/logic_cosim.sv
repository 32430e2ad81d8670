`timescale 1ns / 1ps

// one vector each way because Verilator's d_cosim wrapper reorders separate ports;
// d_cosim maps the first node of each list in the deck onto the most significant bit.
// the ramp control leaves as its complement (ramp_release), as in sequencer_cosim, so that it reads as
// reset before the logic first runs. The column's own capture is not used, so cmp stays low
module logic_cosim (
    input  logic [5:0]  inputs,
    output logic [9:0] outputs
);

    logic        clock;
    logic        reset_n;
    logic        start_row;
    logic        calibrate_request;
    logic        cmp_bottom;
    logic        cmp_top;

    logic        az;
    logic        plate_supply_n;
    logic        plate_reference_n;
    logic        ramp_reset;
    logic        preset;
    logic [5:0]  trim;
    logic        calibrated;
    logic [11:0] result;
    logic        over_range;
    logic        under_range;
    logic        result_valid;

    assign {clock, reset_n, start_row, calibrate_request, cmp_bottom, cmp_top} = inputs;

    missca_logic top (
        .clock             (clock),
        .reset_n           (reset_n),
        .start_row         (start_row),
        .calibrate_request (calibrate_request),
        .cmp               (1'b0),
        .cmp_bottom        (cmp_bottom),
        .cmp_top           (cmp_top),
        .az                (az),
        .plate_supply_n    (plate_supply_n),
        .plate_reference_n (plate_reference_n),
        .ramp_reset        (ramp_reset),
        .preset            (preset),
        .trim              (trim),
        .calibrated        (calibrated),
        .result            (result),
        .over_range        (over_range),
        .under_range       (under_range),
        .result_valid      (result_valid)
    );

    assign outputs = {az, !ramp_reset, preset, trim, calibrated};

endmodule
