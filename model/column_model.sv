`timescale 1ns / 1ps

module column_model
    import model_parameters::*;
(
    input  real        pixel,
    input  real        ramp,
    input  logic       az,
    input  logic       odd,
    input  logic       plate_supply_n,
    input  logic       plate_reference_n,
    input  logic [8:0] flipped,
    output logic       cmp
);

    localparam real LSB = 1.0 / 1024.0;

    logic supply_on;
    logic reference_on;
    real  ground;
    real  plate;
    real  difference;

    // an even column holds SW1 off and SW2 on, so its plate never leaves VREF
    assign supply_on    = odd === 1'b1 && plate_supply_n === 1'b0;
    assign reference_on = odd !== 1'b1 || plate_reference_n === 1'b0;

    // the plate's pull on the input in ramp volts: C_shift (VDDA - VREF) / C_ramp, SHIFT_COUNTS counts of the
    // calibrated ramp, on VDDA and none on VREF; it floats and holds while neither switch is on
    initial plate = 0.0;

    always @(supply_on or reference_on)
        if (supply_on && reference_on)
            $display("FATAL column_model %m: both plate switches on at %0t", $realtime);
        else if (supply_on)
            plate = SHIFT_COUNTS * LSB;
        else if (reference_on)
            plate = 0.0;

    ground_model ground_model (
        .flipped(flipped),
        .step   (ground)
    );

    summing_node summing_node (
        .ramp      (ramp),
        .pixel     (pixel),
        .plate     (plate),
        .ground    (ground),
        .az        (az),
        .difference(difference)
    );

    comparator_model comparator_model (
        .difference(difference),
        .az        (az),
        .cmp       (cmp)
    );

endmodule
