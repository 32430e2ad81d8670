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

    // a power law in the input's rate at the crossing, the overdrive growing with time after it
    function automatic real delay(input real input_rate);
        return DELAY_NOMINAL * (input_rate / RATE_NOMINAL) ** (-DELAY_EXPONENT);
    endfunction

    initial begin
        cmp          = 1'b0;
        armed        = 1'b0;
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

        if (az) begin
            cmp   = 1'b0;
            armed = 1'b0;
        end else if (present < 0.0) begin
            cmp   = 1'b0;
            armed = 1'b1;
        end else if (armed && previous < 0.0 && present_time > previous_time) begin
            rate     = (present - previous) / (present_time - previous_time);
            crossing = previous_time - previous / rate;
            armed    = 1'b0;
            cmp <= #(crossing + delay(rate) - $realtime) 1'b1;
        end
    end

endmodule
