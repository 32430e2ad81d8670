`timescale 1ns / 1ps

module capture (
    input  logic        clear_n,
    input  logic        phase,
    input  logic        window,
    input  logic        opening,
    input  logic        cmp,
    input  logic [10:0] gray,
    output logic [10:0] reset_gray,
    output logic [10:0] signal_gray,
    output logic        reset_valid,
    output logic        signal_valid,
    output logic        opened_high
);

    // clocked by the comparator edge, asynchronous to the count clock; a gray
    // count changes one bit at a time, so a capture during a count edge
    // resolves to one of the two neighbouring counts.
    // The count bits follow every edge of their phase until one comes inside the
    // window, and only the valid bit looks at the window. An edge on a window's
    // boundary therefore leaves a whole count, taken or not: at the end of a window
    // it reads the last count or, not taken, over-range; at the start it reads
    // count 0 or, not taken, under-range through opened_high. The sequencer never
    // moves phase on a window's edge, so no capture sees both change at once
    always_ff @(posedge cmp or negedge clear_n) begin
        if (!clear_n) begin
            reset_gray  <= '0;
            reset_valid <= 1'b0;
        end else if (!phase && !reset_valid) begin
            reset_gray  <= gray;
            reset_valid <= window;
        end
    end

    always_ff @(posedge cmp or negedge clear_n) begin
        if (!clear_n) begin
            signal_gray  <= '0;
            signal_valid <= 1'b0;
        end else if (phase && !signal_valid) begin
            signal_gray  <= gray;
            signal_valid <= window;
        end
    end

    // comparator already high at the end of a window's first count, where opening falls. cmp is sampled without a
    // synchroniser, because the flag is read only at the readout, over 12 us later. opening clocks the flag twice a
    // row: on the 100 MHz count clock it drew 4.3 uW, four times the rest of the column's capture
    always_ff @(negedge opening or negedge clear_n) begin
        if (!clear_n)
            opened_high <= 1'b0;
        else if (cmp)
            opened_high <= 1'b1;
    end

endmodule
