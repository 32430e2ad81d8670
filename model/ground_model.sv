`timescale 1ns / 1ps

module ground_model
    import model_parameters::*;
(
    input  logic [8:0] flipped,
    output real        step
);

    // input-referred, linear in the number of neighbours that flipped
    always @(flipped)
        step = GROUND_STEP_ALL * real'(flipped) / NEIGHBOURS;

endmodule
