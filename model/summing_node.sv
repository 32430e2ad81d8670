`timescale 1ns / 1ps

module summing_node
    import model_parameters::*;
(
    input  real  ramp,
    input  real  pixel,
    input  real  plate,
    input  real  ground,
    input  logic az,
    output real  difference
);

    real ramp_stored;
    real pixel_stored;
    real plate_stored;

    // the ramp rises and the pixel falls, so the difference returns to its
    // auto-zero level where the ramp has risen as far as the pixel has fallen
    always @(ramp or pixel or plate or ground or az)
        if (az) begin
            ramp_stored  = ramp;
            pixel_stored = pixel;
            plate_stored = plate;
            difference   = 0.0;
        end else
            // the release of auto-zero leaves a step on the input, so the comparator trips early; the shift plate,
            // in ramp volts, falls from VDDA to VREF after the release in an odd column, so that one trips later
            difference = ATTENUATION * ((ramp - ramp_stored) + (pixel - pixel_stored) + (plate - plate_stored) + ground)
                       + RELEASE_STEP;

endmodule
