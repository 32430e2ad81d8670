`timescale 1ns / 1ps

module summing_node
    import model_parameters::*;
(
    input  real  ramp,
    input  real  pixel,
    input  real  ground,
    input  logic az,
    output real  difference
);

    real ramp_stored;
    real pixel_stored;

    // the ramp rises and the pixel falls, so the difference returns to its
    // auto-zero level where the ramp has risen as far as the pixel has fallen
    always @(ramp or pixel or ground or az)
        if (az) begin
            ramp_stored  = ramp;
            pixel_stored = pixel;
            difference   = 0.0;
        end else
            // the release of auto-zero leaves a step on the input, so the comparator trips early
            difference = ATTENUATION * ((ramp - ramp_stored) + (pixel - pixel_stored) + ground) + RELEASE_STEP;

endmodule
