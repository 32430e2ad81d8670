`timescale 1ns / 1ps

// typed in from the model bench's block runs at tt on 2026-12-22 (06:21 UTC): schematic ramp generator, extracted comparator, trim code 35
package model_parameters;

    localparam real NEIGHBOURS = 255;
    localparam real VRST_REST = 0.4;
    localparam real FOLLOWER_SHIFT = 0.646923588694;
    localparam real FOLLOWER_GAIN = 0.990487261516;
    localparam real SLOPE_CODE0 = 7.66714527258e-05;
    localparam real SLOPE_BIT0 = 5.72270696453e-07;
    localparam real SLOPE_BIT1 = 1.17063153064e-06;
    localparam real SLOPE_BIT2 = 2.3673516326e-06;
    localparam real SLOPE_BIT3 = 4.76078937198e-06;
    localparam real SLOPE_BIT4 = 9.54774306155e-06;
    localparam real SLOPE_BIT5 = 1.91225989571e-05;
    localparam real FIT_CODE0 = 0;
    localparam real FIT_SCALE0 = 0.999811101508;
    localparam real FIT_BOW2_0 = 0.00579340797831;
    localparam real FIT_BOW3_0 = -0.0024936096145;
    localparam real FIT_LAG0 = 8.96915572663;
    localparam real FIT_CODE1 = 32;
    localparam real FIT_SCALE1 = 0.999347972527;
    localparam real FIT_BOW2_1 = 0.00534052515117;
    localparam real FIT_BOW3_1 = -0.00227050583421;
    localparam real FIT_LAG1 = 7.92756975675;
    localparam real FIT_CODE2 = 35;
    localparam real FIT_SCALE2 = 0.999174819252;
    localparam real FIT_BOW2_2 = 0.00531543322208;
    localparam real FIT_BOW3_2 = -0.00225119701144;
    localparam real FIT_LAG2 = 7.86962042659;
    localparam real FIT_CODE3 = 63;
    localparam real FIT_SCALE3 = 0.998632978235;
    localparam real FIT_BOW2_3 = 0.00488728353479;
    localparam real FIT_BOW3_3 = -0.00206621910237;
    localparam real FIT_LAG3 = 7.41523170151;
    localparam real ATTENUATION = 0.39766712595;
    localparam real RELEASE_STEP = 0.00325547305805;
    localparam real RATE_NOMINAL = 4e-05;
    localparam real DELAY_NOMINAL = 375.515917649;
    localparam real DELAY_EXPONENT = 0.36983423813;
    localparam real GROUND_STEP_ALL = -2.79710194839e-05;
    // typed in, not from a block run: the odd columns' timing shift C_shift (VDDA - VREF) / C_ramp at 3.3 V
    localparam real SHIFT_COUNTS = 78.0;
    // typed in from the model bench's reversal block run at tt on 2026-12-23 (09:30 UTC), extracted comparator: edges
    // due up to this long after the ramp falls back still come, and fall this long after it
    localparam real REVERSAL_TIME = 19.5;
    localparam real FALL_DELAY = 73.1;

endpackage
