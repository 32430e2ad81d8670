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
    realtime due;
    realtime fell;
    logic    armed;
    logic    waiting;
    logic    late;
    real     edge_wait;
    real     fall_wait;
    event    edge_request;
    event    fall_request;

    // a power law in the input's rate at the crossing, the overdrive growing with time after it
    function automatic real delay(input real input_rate);
        return DELAY_NOMINAL * (input_rate / RATE_NOMINAL) ** (-DELAY_EXPONENT);
    endfunction

    always @(edge_request) begin : scheduled
        #(edge_wait) begin
            cmp     = 1'b1;
            waiting = 1'b0;
            if (late) begin
                fall_wait = fell + FALL_DELAY - $realtime;
                -> fall_request;
            end
        end
    end

    always @(fall_request) begin : falling
        #(fall_wait > 0.0 ? fall_wait : 0.0) begin
            cmp  = 1'b0;
            late = 1'b0;
        end
    end

    task automatic cancel;
        disable scheduled;
        disable falling;
        waiting = 1'b0;
        late    = 1'b0;
    endtask

    initial begin
        cmp          = 1'b0;
        armed        = 1'b0;
        waiting      = 1'b0;
        late         = 1'b0;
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
            cancel();
            cmp   = 1'b0;
            armed = 1'b0;
        end else if (present < 0.0) begin
            // an edge due within the reversal time of the input falling back, as when the ramp resets just
            // after a late crossing, still comes, and the output falls FALL_DELAY after the input did; one due
            // later never arrives
            if (waiting && !late) begin
                if (due - $realtime <= REVERSAL_TIME) begin
                    late = 1'b1;
                    fell = $realtime;
                end else begin
                    cancel();
                end
            end
            if (!late)
                cmp = 1'b0;
            armed = 1'b1;
        end else if (armed && previous < 0.0 && present_time > previous_time) begin
            if (late)
                cancel();
            rate      = (present - previous) / (present_time - previous_time);
            crossing  = previous_time - previous / rate;
            due       = crossing + delay(rate);
            armed     = 1'b0;
            waiting   = 1'b1;
            edge_wait = due - $realtime;
            -> edge_request;
        end
    end

endmodule
