`timescale 1ns / 1ps

// one vector each way because Verilator's d_cosim wrapper reorders separate ports;
// d_cosim maps the first node of each list in the deck onto the most significant bit
module capture_cosim (
    input  logic [16:0] inputs,
    output logic [15:0] outputs
);

    logic        clock;
    logic        reset_n;
    logic        enable;
    logic        load;
    logic [10:0] preset;
    logic        phase;
    logic        cmp;
    logic        window;
    logic        window_previous;
    logic        opening;

    logic [10:0] gray;
    logic [10:0] reset_gray;
    logic [10:0] signal_gray;
    logic        reset_valid;
    logic        signal_valid;
    logic [11:0] result;
    logic        opened_high;
    logic        over_range;
    logic        under_range;

    assign {clock, reset_n, enable, load, preset, phase, cmp} = inputs;

    // the sequencer's window is its count enable and the complement of its load; the array decks keep the
    // enable high and pulse the load at each window's preset, so the window is taken from both
    assign window = enable && !load;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            window_previous <= 1'b0;
        else
            window_previous <= window;
    end

    assign opening = window && !window_previous;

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
        .window       (window),
        .opening      (opening),
        .cmp          (cmp),
        .gray         (gray),
        .reset_gray   (reset_gray),
        .signal_gray  (signal_gray),
        .reset_valid  (reset_valid),
        .signal_valid (signal_valid),
        .opened_high  (opened_high)
    );

    readout subtraction (
        .reset_gray   (reset_gray),
        .signal_gray  (signal_gray),
        .reset_valid  (reset_valid),
        .signal_valid (signal_valid),
        .opened_high  (opened_high),
        .result       (result),
        .over_range   (over_range),
        .under_range  (under_range)
    );

    assign outputs = {result, over_range, under_range, reset_valid, signal_valid};

endmodule
