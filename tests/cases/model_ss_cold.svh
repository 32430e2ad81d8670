`timescale 1ns / 1ps

// typed in from the model bench's block runs at ss_cold on 2026-12-22 (06:35 UTC): schematic ramp generator, extracted comparator, trim code 51
package model_parameters;

    localparam real NEIGHBOURS = 255;
    localparam real VRST_REST = 0.4;
    localparam real FOLLOWER_SHIFT = 0.761427858095;
    localparam real FOLLOWER_GAIN = 0.990818162763;
    localparam real SLOPE_CODE0 = 7.00330434866e-05;
    localparam real SLOPE_BIT0 = 5.25368039526e-07;
    localparam real SLOPE_BIT1 = 1.0721722869e-06;
    localparam real SLOPE_BIT2 = 2.1657899829e-06;
    localparam real SLOPE_BIT3 = 4.35307147012e-06;
    localparam real SLOPE_BIT4 = 8.7278968906e-06;
    localparam real SLOPE_BIT5 = 1.74792194781e-05;
    localparam real FIT_CODE0 = 0;
    localparam real FIT_SCALE0 = 1.00016708255;
    localparam real FIT_BOW2_0 = 0.00546334129882;
    localparam real FIT_BOW3_0 = -0.00248389538657;
    localparam real FIT_LAG0 = 9.02642102307;
    localparam real FIT_CODE1 = 32;
    localparam real FIT_SCALE1 = 0.999601265103;
    localparam real FIT_BOW2_1 = 0.00528804078647;
    localparam real FIT_BOW3_1 = -0.00237510207839;
    localparam real FIT_LAG1 = 7.94934364018;
    localparam real FIT_CODE2 = 51;
    localparam real FIT_SCALE2 = 0.99918765504;
    localparam real FIT_BOW2_2 = 0.00513848378513;
    localparam real FIT_BOW3_2 = -0.00228911317126;
    localparam real FIT_LAG2 = 7.57732385656;
    localparam real FIT_CODE3 = 63;
    localparam real FIT_SCALE3 = 0.998908090701;
    localparam real FIT_BOW2_3 = 0.00503286035236;
    localparam real FIT_BOW3_3 = -0.00223306681648;
    localparam real FIT_LAG3 = 7.40655411125;
    localparam real ATTENUATION = 0.403990793424;
    localparam real RELEASE_STEP = 0.00266242908884;
    localparam real RATE_NOMINAL = 4e-05;
    localparam real DELAY_NOMINAL = 386.132663077;
    localparam real DELAY_EXPONENT = 0.375167227387;
    localparam real GROUND_STEP_ALL = -5.20500642391e-05;
    // typed in, not from a block run: the odd columns' timing shift C_shift (VDDA - VREF) / C_ramp at 3.0 V
    localparam real SHIFT_COUNTS = 58.0;
    // typed in, not from a block run: the typical comparator's reversal time and fall delay
    localparam real REVERSAL_TIME = 19.5;
    localparam real FALL_DELAY = 73.1;

endpackage
