`timescale 1ns / 1ps

module comparator_model
    import model_parameters::*;
(
    input  real  difference,
    input  logic az,
    output logic cmp
);

    real     previous;
    real     present;
    realtime previous_time;
    realtime present_time;
    real     rate;
    realtime crossing;
    logic    armed;
    logic    waiting;
    real     edge_wait;
    event    edge_request;

    // a power law in the input's rate at the crossing, the overdrive growing with time after it
    function automatic real delay(input real input_rate);
        return DELAY_NOMINAL * (input_rate / RATE_NOMINAL) ** (-DELAY_EXPONENT);
    endfunction

    // an edge still on its way when the input falls back, as when the ramp resets
    // just after a late crossing, never arrives
    always @(edge_request) begin : scheduled
        #(edge_wait) begin
            cmp     = 1'b1;
            waiting = 1'b0;
        end
    end

    initial begin
        cmp          = 1'b0;
        armed        = 1'b0;
        waiting      = 1'b0;
        present      = 0.0;
        present_time = 0.0;
    end

    always @(difference or az) begin
        if ($realtime != present_time) begin
            previous      = present;
            previous_time = present_time;
            present_time  = $realtime;
        end
        present = difference;

        if (az || present < 0.0) begin
            if (waiting) begin
                disable scheduled;
                waiting = 1'b0;
            end
            cmp   = 1'b0;
            armed = !az;
        end else if (armed && previous < 0.0 && present_time > previous_time) begin
            rate      = (present - previous) / (present_time - previous_time);
            crossing  = previous_time - previous / rate;
            armed     = 1'b0;
            waiting   = 1'b1;
            edge_wait = crossing + delay(rate) - $realtime;
            -> edge_request;
        end
    end

endmodule
