`timescale 1ns / 1ps

module capture_tb;

    localparam real PERIOD = 10.0;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        enable = 1'b0;
    logic        load = 1'b0;
    logic [10:0] preset = '0;
    logic        phase = 1'b0;
    logic        cmp = 1'b0;

    logic [15:0] outputs;
    logic [11:0] result;
    logic        over_range;
    logic        under_range;
    logic        reset_valid;
    logic        signal_valid;

    int passed = 0;
    int failed = 0;

    capture_cosim dut (
        .inputs  ({clock, reset_n, enable, load, preset, phase, cmp}),
        .outputs (outputs)
    );

    assign {result, over_range, under_range, reset_valid, signal_valid} = outputs;

    always #(PERIOD / 2) clock = ~clock;

    function automatic logic [10:0] binary_to_gray(input logic [10:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // bench stimulus changes on the falling clock edge, away from the count edge
    task automatic load_count(input logic [10:0] count);
        @(negedge clock);
        preset = count;
        load = 1'b1;
        @(negedge clock);
        load = 1'b0;
    endtask

    task automatic comparator_edge(input real after_falling_edge);
        #(after_falling_edge);
        cmp = 1'b1;
        #(2.0);
        cmp = 1'b0;
    endtask

    task automatic clear;
        @(negedge clock);
        reset_n = 1'b0;
        enable = 1'b0;
        phase = 1'b0;
        #1;
        reset_n = 1'b1;
    endtask

    // each window opens as the count is loaded and closes before the next one; an edge comes 1 ns after a falling
    // clock edge, inside the window, or once it has closed where late
    task automatic window_edge(input logic [10:0] count, input bit with_edge, input bit late, input bit high_at_opening);
        if (high_at_opening)
            cmp = 1'b1;
        load_count(count);
        enable = 1'b1;
        if (high_at_opening) begin
            repeat (2) @(negedge clock);
            cmp = 1'b0;
        end
        if (late) begin
            @(negedge clock);
            enable = 1'b0;
        end
        if (with_edge)
            comparator_edge(1.0);
        @(negedge clock);
        enable = 1'b0;
    endtask

    task automatic conversion(input string name, input logic [10:0] reset_count, input logic [10:0] signal_count,
                              input bit reset_edge, input bit signal_edge,
                              input logic signed [11:0] expected, input bit expected_over_range,
                              input bit expected_under_range = 1'b0, input bit late = 1'b0,
                              input bit reset_high = 1'b0, input bit signal_high = 1'b0);
        clear();
        phase = 1'b0;
        window_edge(reset_count, reset_edge, 1'b0, reset_high);
        phase = 1'b1;
        window_edge(signal_count - (late ? 11'd1 : 11'd0), signal_edge, late, signal_high);
        #1;
        check(name, $signed(result) == expected && over_range == expected_over_range
                    && under_range == expected_under_range,
              $sformatf("reset %0d signal %0d gave %0d over_range %b under_range %b, expected %0d over_range %b under_range %b",
                        reset_count, signal_count, $signed(result), over_range, under_range, expected,
                        expected_over_range, expected_under_range));
    endtask

    initial begin
        logic [10:0] previous;
        int          bad_steps;
        int          count;
        int          first_bad;

        // reset leaves no unknown output
        #1;
        reset_n = 1'b0;
        #2;
        check("reset_known", !$isunknown(outputs) && !$isunknown(dut.gray),
              $sformatf("outputs %b gray %b after reset", outputs, dut.gray));
        check("reset_values", dut.gray == 0 && !reset_valid && !signal_valid && over_range && !under_range,
              $sformatf("gray %0d valid %b%b over_range %b under_range %b", dut.gray, reset_valid, signal_valid,
                        over_range, under_range));
        reset_n = 1'b1;

        // gray sequence over a full wrap
        load_count(11'd0);
        check("load_zero", dut.gray == 0, $sformatf("gray %b after loading 0", dut.gray));
        enable = 1'b1;
        bad_steps = 0;
        previous = dut.gray;
        for (count = 1; count <= 2048; count++) begin
            @(negedge clock);
            if (dut.gray != binary_to_gray(count[10:0]) || $countones(dut.gray ^ previous) != 1) begin
                if (bad_steps == 0)
                    first_bad = count;
                bad_steps++;
            end
            previous = dut.gray;
        end
        check("gray_sequence", bad_steps == 0, $sformatf("%0d bad steps from count %0d", bad_steps, first_bad));

        // enable low holds the count
        enable = 1'b0;
        previous = dut.gray;
        repeat (3) @(negedge clock);
        check("enable_hold", dut.gray == previous, $sformatf("gray moved from %b to %b", previous, dut.gray));

        // preset load
        load_count(11'd1000);
        check("load_preset", dut.gray == binary_to_gray(11'd1000), $sformatf("gray %b after loading 1000", dut.gray));

        // capture between two counts
        clear();
        load_count(11'd60);
        enable = 1'b1;
        repeat (4) @(negedge clock);
        comparator_edge(4.0);
        check("capture_between", reset_valid && dut.column.reset_gray == binary_to_gray(11'd64),
              $sformatf("captured %b valid %b, expected count 64", dut.column.reset_gray, reset_valid));

        // later edges in the same phase are ignored
        repeat (5) @(negedge clock);
        comparator_edge(4.0);
        check("first_edge", dut.column.reset_gray == binary_to_gray(11'd64),
              $sformatf("second edge overwrote the capture with %b", dut.column.reset_gray));
        check("phase_select", !signal_valid, "a reset-phase edge wrote the signal register");

        // signal phase on a running count
        phase = 1'b1;
        load_count(11'd0);
        repeat (499) @(negedge clock);
        comparator_edge(9.0);
        repeat (3) @(negedge clock);
        comparator_edge(9.0);
        #1;
        check("running_count", signal_valid && !over_range && $signed(result) == 500 - 64,
              $sformatf("result %0d over_range %b, expected 436", $signed(result), over_range));
        enable = 1'b0;

        // results
        conversion("result_minus_one", 11'd64, 11'd63, 1'b1, 1'b1, -12'sd1, 1'b0);
        conversion("result_zero", 11'd64, 11'd64, 1'b1, 1'b1, 12'sd0, 1'b0);
        conversion("result_full_scale", 11'd64, 11'd1087, 1'b1, 1'b1, 12'sd1023, 1'b0);
        conversion("result_over_range", 11'd64, 11'd1088, 1'b1, 1'b1, 12'sd1023, 1'b1);
        conversion("result_largest", 11'd0, 11'd2047, 1'b1, 1'b1, 12'sd1023, 1'b1);
        conversion("result_floor", 11'd64, 11'd32, 1'b1, 1'b1, -12'sd32, 1'b0);
        conversion("result_below_floor", 11'd64, 11'd31, 1'b1, 1'b1, -12'sd32, 1'b0, 1'b1);
        conversion("result_most_negative", 11'd2047, 11'd0, 1'b1, 1'b1, -12'sd32, 1'b0, 1'b1);
        conversion("result_no_signal_edge", 11'd64, 11'd600, 1'b1, 1'b0, 12'sd1023, 1'b1);
        conversion("result_no_reset_edge", 11'd64, 11'd600, 1'b0, 1'b1, 12'sd1023, 1'b1);

        // an edge once the window has closed is not taken, whatever the count then reads
        conversion("result_late_signal_edge", 11'd64, 11'd600, 1'b1, 1'b1, 12'sd1023, 1'b1, 1'b0, 1'b1);

        // a comparator high at a window's opening, which falls and rises again inside it
        conversion("result_signal_opened_high", 11'd64, 11'd600, 1'b1, 1'b1, -12'sd32, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1);
        conversion("result_reset_opened_high", 11'd64, 11'd600, 1'b1, 1'b1, -12'sd32, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
        conversion("result_opened_high_without_edge", 11'd64, 11'd600, 1'b1, 1'b0, -12'sd32, 1'b0, 1'b1, 1'b0, 1'b0,
                   1'b1);

        // a non-zero exit lets make and the tests see a failure
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "capture logic testbench failed");
        $finish;
    end

endmodule
