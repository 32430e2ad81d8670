`timescale 1ns / 1ps

// one vector each way because Verilator's d_cosim wrapper reorders separate ports;
// d_cosim maps the first node of each list in the deck onto the most significant bit
module capture_cosim (
    input  logic [16:0] inputs,
    output logic [14:0] outputs
);

    logic        clock;
    logic        reset_n;
    logic        enable;
    logic        load;
    logic [10:0] preset;
    logic        phase;
    logic        cmp;

    logic [10:0] gray;
    logic [10:0] reset_gray;
    logic [10:0] signal_gray;
    logic        reset_valid;
    logic        signal_valid;
    logic [11:0] result;
    logic        over_range;

    assign {clock, reset_n, enable, load, preset, phase, cmp} = inputs;

    gray_counter counter (
        .clock   (clock),
        .reset_n (reset_n),
        .enable  (enable),
        .load    (load),
        .preset  (preset),
        .gray    (gray)
    );

    capture column (
        .clear_n      (reset_n),
        .phase        (phase),
        .cmp          (cmp),
        .gray         (gray),
        .reset_gray   (reset_gray),
        .signal_gray  (signal_gray),
        .reset_valid  (reset_valid),
        .signal_valid (signal_valid)
    );

    readout subtraction (
        .reset_gray   (reset_gray),
        .signal_gray  (signal_gray),
        .reset_valid  (reset_valid),
        .signal_valid (signal_valid),
        .result       (result),
        .over_range   (over_range)
    );

    assign outputs = {result, over_range, reset_valid, signal_valid};

endmodule
