`timescale 1ns / 1ps

module column_model (
    input  real        pixel,
    input  real        ramp,
    input  logic       az,
    input  logic [8:0] flipped,
    output logic       cmp
);

    real ground;
    real difference;

    ground_model ground_model (
        .flipped(flipped),
        .step   (ground)
    );

    summing_node summing_node (
        .ramp      (ramp),
        .pixel     (pixel),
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
