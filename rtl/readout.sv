`timescale 1ns / 1ps

module readout (
    input  logic        [10:0] reset_gray,
    input  logic        [10:0] signal_gray,
    input  logic               reset_valid,
    input  logic               signal_valid,
    input  logic               opened_high,
    output logic signed [11:0] result,
    output logic               over_range,
    output logic               under_range
);

    localparam logic signed [11:0] SATURATION = 12'sd1023;
    // an even column reaches about 55 counts below zero before its comparator is high at the signal window's
    // start, an odd one 46 to 113 counts more; every column reads down to this floor and clips there alike
    localparam logic signed [11:0] FLOOR      = -12'sd32;

    logic        [10:0] reset_count;
    logic        [10:0] signal_count;
    logic signed [11:0] difference;
    logic               captured;

    function automatic logic [10:0] gray_to_binary(input logic [10:0] gray);
        logic [10:0] binary;
        binary[10] = gray[10];
        for (int bit_index = 9; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
        return binary;
    endfunction

    assign reset_count  = gray_to_binary(reset_gray);
    assign signal_count = gray_to_binary(signal_gray);

    // both counts are below 2048, so the 12-bit difference never wraps
    assign difference = signed'({1'b0, signal_count}) - signed'({1'b0, reset_count});
    assign captured   = reset_valid && signal_valid;

    // a comparator high as a window opens crossed before its ramp started, so the pixel stands above its
    // reset level; a missing or late edge leaves nothing to subtract, so it saturates
    assign under_range = opened_high || (captured && difference < FLOOR);
    assign over_range  = !under_range && (!captured || difference > SATURATION);
    assign result      = under_range ? FLOOR : over_range ? SATURATION : difference;

endmodule
