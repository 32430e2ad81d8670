`timescale 1ns / 1ps

module readout (
    input  logic        [10:0] reset_gray,
    input  logic        [10:0] signal_gray,
    input  logic               reset_valid,
    input  logic               signal_valid,
    output logic signed [11:0] result,
    output logic               over_range
);

    localparam logic signed [11:0] SATURATION = 12'sd1023;

    logic        [10:0] reset_count;
    logic        [10:0] signal_count;
    logic signed [11:0] difference;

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

    // a missing reset edge leaves nothing to subtract, so it saturates as well
    assign over_range = !signal_valid || !reset_valid || difference > SATURATION;
    assign result     = over_range ? SATURATION : difference;

endmodule
