`timescale 1ns / 1ps

// typed-in figures of a fast ramp for the logic bench, not from a block run: the typical ramp's trim steps
// on a code 0 that already runs at 1.004 of the nominal 97.66 mV/us, faster than code 0 at any corner, so every
// search trial is too fast and the calibration must convert code 0 itself before its seventh comparison
package model_parameters;

    localparam real NEIGHBOURS = 255.0;
    localparam real VRST_REST = 0.4;
    localparam real FOLLOWER_SHIFT = 0.9;
    localparam real FOLLOWER_GAIN = 1.0;
    localparam real SLOPE_CODE0 = 98.04e-6;
    localparam real SLOPE_BIT0 = 0.62e-6;
    localparam real SLOPE_BIT1 = 1.24e-6;
    localparam real SLOPE_BIT2 = 2.48e-6;
    localparam real SLOPE_BIT3 = 4.96e-6;
    localparam real SLOPE_BIT4 = 9.92e-6;
    localparam real SLOPE_BIT5 = 19.84e-6;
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
    localparam real DELAY_NOMINAL = 380.0;
    localparam real DELAY_EXPONENT = 0.37;
    localparam real GROUND_STEP_ALL = 0.0;
    // the odd columns' timing shift at 3.6 V
    localparam real SHIFT_COUNTS = 97.0;
    // typed in, not from a block run: the typical comparator's reversal time and fall delay
    localparam real REVERSAL_TIME = 19.5;
    localparam real FALL_DELAY = 73.1;

endpackage
