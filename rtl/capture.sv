`timescale 1ns / 1ps

module capture (
    input  logic        clear_n,
    input  logic        phase,
    input  logic        cmp,
    input  logic [10:0] gray,
    output logic [10:0] reset_gray,
    output logic [10:0] signal_gray,
    output logic        reset_valid,
    output logic        signal_valid
);

    // clocked by the comparator edge, asynchronous to the count clock; a gray
    // count changes one bit at a time, so a capture during a count edge
    // resolves to one of the two neighbouring counts
    always_ff @(posedge cmp or negedge clear_n) begin
        if (!clear_n) begin
            reset_gray  <= '0;
            reset_valid <= 1'b0;
        end else if (!phase && !reset_valid) begin
            reset_gray  <= gray;
            reset_valid <= 1'b1;
        end
    end

    always_ff @(posedge cmp or negedge clear_n) begin
        if (!clear_n) begin
            signal_gray  <= '0;
            signal_valid <= 1'b0;
        end else if (phase && !signal_valid) begin
            signal_gray  <= gray;
            signal_valid <= 1'b1;
        end
    end

endmodule
