`timescale 1ns / 1ps

// typed-in figures of a slow ramp for the logic bench, not from a block run. The mid code runs at 0.70 of the
// nominal 97.66 mV/us, slower than any corner, so the first search trial (code 32) leaves the top reference
// without an edge in the 1536-count window; the trim span (0.34 to 1.05 of nominal, wider than the design's
// 20%) lets a higher code still reach full scale. The comparator delay is about 50 counts, as at ss_cold.
package model_parameters;

    localparam real NEIGHBOURS = 255.0;
    localparam real VRST_REST = 0.4;
    localparam real FOLLOWER_SHIFT = 0.9;
    localparam real FOLLOWER_GAIN = 1.0;
    localparam real SLOPE_CODE0 = 33.08e-6;
    localparam real SLOPE_BIT0 = 1.1025e-6;
    localparam real SLOPE_BIT1 = 2.205e-6;
    localparam real SLOPE_BIT2 = 4.41e-6;
    localparam real SLOPE_BIT3 = 8.82e-6;
    localparam real SLOPE_BIT4 = 17.64e-6;
    localparam real SLOPE_BIT5 = 35.28e-6;
    localparam real FIT_CODE0 = 0.0;
    localparam real FIT_CODE1 = 31.0;
    localparam real FIT_CODE2 = 32.0;
    localparam real FIT_CODE3 = 63.0;
    localparam real FIT_SCALE0 = 1.0;
    localparam real FIT_SCALE1 = 1.0;
    localparam real FIT_SCALE2 = 1.0;
    localparam real FIT_SCALE3 = 1.0;
    localparam real FIT_BOW2_0 = 0.0;
    localparam real FIT_BOW2_1 = 0.0;
    localparam real FIT_BOW2_2 = 0.0;
    localparam real FIT_BOW2_3 = 0.0;
    localparam real FIT_BOW3_0 = 0.0;
    localparam real FIT_BOW3_1 = 0.0;
    localparam real FIT_BOW3_2 = 0.0;
    localparam real FIT_BOW3_3 = 0.0;
    localparam real FIT_LAG0 = 5.0;
    localparam real FIT_LAG1 = 5.0;
    localparam real FIT_LAG2 = 5.0;
    localparam real FIT_LAG3 = 5.0;
    localparam real ATTENUATION = 0.45;
    localparam real RELEASE_STEP = 3.5e-3;
    localparam real RATE_NOMINAL = 40.0e-6;
    localparam real DELAY_NOMINAL = 450.0;
    localparam real DELAY_EXPONENT = 0.37;
    localparam real GROUND_STEP_ALL = 0.0;
    // the largest timing shift, at 3.6 V, beside the longest delay, so that an odd column's edges come as late
    // in their windows as the design allows
    localparam real SHIFT_COUNTS = 97.0;
    // typed in, not from a block run: the typical comparator's reversal time and fall delay
    localparam real REVERSAL_TIME = 19.5;
    localparam real FALL_DELAY = 73.1;

endpackage
