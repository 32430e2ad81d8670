`timescale 1ns / 1ps

module gray_counter (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        load,
    input  logic [10:0] preset,
    output logic [10:0] gray
);

    logic [10:0] binary;
    logic [10:0] binary_next;

    always_comb begin
        if (load)
            binary_next = preset;
        else if (enable)
            binary_next = binary + 11'd1;
        else
            binary_next = binary;
    end

    // the gray code is registered, not decoded from the binary count, because
    // the columns sample it asynchronously and a decoder glitch would be captured
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
