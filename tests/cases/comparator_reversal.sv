`timescale 1ns / 1ps

// the comparator model alone: its input rises through zero at 1000 ns at the nominal rate, sampled every 10 ns as
// the ramp model is, and falls back +lead ns ahead of the edge's due time
module comparator_reversal;

    import model_parameters::*;

    localparam real CROSSING = 1000.0;

    real     difference = -0.05;
    logic    az         = 1'b1;
    logic    cmp;
    real     lead;
    realtime fall;
    realtime rose = -1.0;
    realtime fell = -1.0;

    comparator_model comparator (
        .difference(difference),
        .az        (az),
        .cmp       (cmp)
    );

    always @(posedge cmp) rose = $realtime;
    always @(negedge cmp) fell = $realtime;

    initial begin
        if (!$value$plusargs("lead=%f", lead))
            $fatal(1, "no +lead");
        fall = CROSSING + DELAY_NOMINAL - lead;
        #100 az = 1'b0;
        while ($realtime + 10.0 < fall)
            #10 difference = RATE_NOMINAL * ($realtime - CROSSING);
        #(fall - $realtime) difference = -0.05;
        #1000;
        $display("due = %0.4f", CROSSING + DELAY_NOMINAL);
        $display("fall = %0.4f", fall);
        $display("rose = %0.4f", rose);
        $display("fell = %0.4f", fell);
        $finish;
    end

endmodule
