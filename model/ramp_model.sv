`timescale 1ns / 1ps

module ramp_model
    import model_parameters::*;
(
    input  logic       clock,
    input  logic       ramp_reset,
    input  logic [5:0] trim,
    input  real        vrst,
    output real        level
);

    real     slope;
    real     bow2;
    real     bow3;
    real     lag;
    real     start;
    realtime released;

    // piecewise linear in the trim code between the four codes of the full-length ramps
    function automatic real between(input real code, input real y0, input real y1, input real y2, input real y3);
        if (code <= FIT_CODE1)
            return y0 + (y1 - y0) * (code - FIT_CODE0) / (FIT_CODE1 - FIT_CODE0 + 1.0e-9);
        else if (code <= FIT_CODE2)
            return y1 + (y2 - y1) * (code - FIT_CODE1) / (FIT_CODE2 - FIT_CODE1 + 1.0e-9);
        else
            return y2 + (y3 - y2) * (code - FIT_CODE2) / (FIT_CODE3 - FIT_CODE2 + 1.0e-9);
    endfunction

    // binary trim dac
    function automatic real dac(input logic [5:0] code);
        return SLOPE_CODE0 + code[0] * SLOPE_BIT0 + code[1] * SLOPE_BIT1 + code[2] * SLOPE_BIT2
             + code[3] * SLOPE_BIT3 + code[4] * SLOPE_BIT4 + code[5] * SLOPE_BIT5;
    endfunction

    always @(trim) begin
        slope = dac(trim) * between(real'(trim), FIT_SCALE0, FIT_SCALE1, FIT_SCALE2, FIT_SCALE3);
        bow2  = between(real'(trim), FIT_BOW2_0, FIT_BOW2_1, FIT_BOW2_2, FIT_BOW2_3);
        bow3  = between(real'(trim), FIT_BOW3_0, FIT_BOW3_1, FIT_BOW3_2, FIT_BOW3_3);
        lag   = between(real'(trim), FIT_LAG0, FIT_LAG1, FIT_LAG2, FIT_LAG3);
    end

    // rise of the far end of the line after the release, with its bow against the rise
    function automatic real rise(input real elapsed);
        real linear;
        if (elapsed <= lag)
            return 0.0;
        linear = slope * (elapsed - lag);
        return linear + bow2 * linear * linear + bow3 * linear * linear * linear;
    endfunction

    // held through the follower while reset
    always @(ramp_reset or vrst)
        if (ramp_reset)
            level = FOLLOWER_SHIFT + FOLLOWER_GAIN * vrst;

    always @(negedge ramp_reset) begin
        start    = level;
        released = $realtime;
    end

    // evaluated on the count clock only; the comparator interpolates between samples
    always @(posedge clock)
        if (!ramp_reset)
            level = start + rise($realtime - released);

endmodule
