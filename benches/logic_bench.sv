`timescale 1ns / 1ps

module logic_bench;

    import model_parameters::*;

    localparam real LSB           = 1.0 / 1024.0;
    localparam real COUNT         = 10.0;
    localparam real PIXEL_RESET   = 1.6;
    localparam real TARGET        = 1023.0;
    localparam real TOLERANCE     = 8.0;
    localparam real MISSING       = 1.0e9;
    localparam int  LONGEST_RAMP  = 2047;
    // an edge this long (ns) after a window's end, within the comparator's reversal time
    localparam real LATE          = 15.0;
    // a calibration takes under 0.5 ms and a sweep of the 64 codes under 1.5 ms, so every run ends within a few ms
    localparam real WATCHDOG      = 20.0e6;

    logic               clock             = 1'b0;
    logic               reset_n           = 1'b1;
    logic               start_row         = 1'b0;
    logic               calibrate_request = 1'b0;
    logic               cmp;
    logic               even_cmp;
    logic               odd_cmp;
    logic               cmp_bottom;
    logic               cmp_top;
    logic               az;
    logic               plate_supply_n;
    logic               plate_reference_n;
    logic               ramp_reset;
    logic               preset;
    logic        [ 5:0] trim;
    logic               calibrated;
    logic signed [11:0] result;
    logic               over_range;
    logic               under_range;
    logic               result_valid;

    real   vrst          = VRST_REST;
    real   ramp;
    real   victim_pixel  = PIXEL_RESET;
    real   bottom_pixel  = PIXEL_RESET;
    real   top_pixel     = PIXEL_RESET;
    real   victim_signal = 0.0;
    real   victim_reset_drop = 0.0;
    real   top_level     = 1.0;
    real   scale [64];
    bit    victim_odd    = 1'b0;

    int    checks          = 0;
    int    failures        = 0;
    int    unknown_outputs = 0;
    string stage           = "start";
    string ramp_case;

    always #(COUNT / 2) clock = ~clock;

    missca_logic dut (
        .clock             (clock),
        .reset_n           (reset_n),
        .start_row         (start_row),
        .calibrate_request (calibrate_request),
        .cmp               (cmp),
        .cmp_bottom        (cmp_bottom),
        .cmp_top           (cmp_top),
        .az                (az),
        .plate_supply_n    (plate_supply_n),
        .plate_reference_n (plate_reference_n),
        .ramp_reset        (ramp_reset),
        .preset            (preset),
        .trim              (trim),
        .calibrated        (calibrated),
        .result            (result),
        .over_range        (over_range),
        .under_range       (under_range),
        .result_valid      (result_valid)
    );

    // ramp and columns of the model
    always @(preset or top_level) begin
        vrst      = VRST_REST - (preset === 1'b1 ? 64.0 * LSB : 0.0);
        top_pixel = PIXEL_RESET - (preset === 1'b1 ? top_level : 0.0);
    end

    // the victim's pixel settles to its signal level while the ramp is held for the transfer
    always @(posedge az)
        victim_pixel = PIXEL_RESET;

    // a pixel that drops after auto-zero crosses later in the reset window
    always @(negedge az)
        victim_pixel = PIXEL_RESET - victim_reset_drop;

    always @(posedge ramp_reset)
        if (preset === 1'b1)
            victim_pixel = PIXEL_RESET - victim_signal;

    ramp_model ramp_line (
        .clock      (clock),
        .ramp_reset (ramp_reset),
        .trim       (trim),
        .vrst       (vrst),
        .level      (ramp)
    );

    // an even and an odd victim on one pixel; the logic captures the one under test
    column_model victim (
        .pixel             (victim_pixel),
        .ramp              (ramp),
        .az                (az),
        .odd               (1'b0),
        .plate_supply_n    (plate_supply_n),
        .plate_reference_n (plate_reference_n),
        .flipped           (9'd0),
        .cmp               (even_cmp)
    );

    column_model odd_victim (
        .pixel             (victim_pixel),
        .ramp              (ramp),
        .az                (az),
        .odd               (1'b1),
        .plate_supply_n    (plate_supply_n),
        .plate_reference_n (plate_reference_n),
        .flipped           (9'd0),
        .cmp               (odd_cmp)
    );

    assign cmp = victim_odd ? odd_cmp : even_cmp;

    column_model bottom_reference (
        .pixel             (bottom_pixel),
        .ramp              (ramp),
        .az                (az),
        .odd               (1'b0),
        .plate_supply_n    (plate_supply_n),
        .plate_reference_n (plate_reference_n),
        .flipped           (9'd0),
        .cmp               (cmp_bottom)
    );

    column_model top_reference (
        .pixel             (top_pixel),
        .ramp              (ramp),
        .az                (az),
        .odd               (1'b0),
        .plate_supply_n    (plate_supply_n),
        .plate_reference_n (plate_reference_n),
        .flipped           (9'd0),
        .cmp               (cmp_top)
    );

    // a second ramp and reference pair under the bench's own row timing, for the exhaustive search
    logic       reference_az         = 1'b0;
    logic       reference_ramp_reset = 1'b1;
    logic       reference_preset;
    logic [5:0] reference_trim;
    logic       reference_bottom_cmp;
    logic       reference_top_cmp;
    real        reference_vrst;
    real        reference_ramp;
    real        reference_level      = 1.0;
    real        reference_top_pixel  = PIXEL_RESET;
    realtime    reference_bottom_time;
    realtime    reference_top_time;

    always @(reference_preset or reference_level) begin
        reference_vrst      = VRST_REST - (reference_preset ? 64.0 * LSB : 0.0);
        reference_top_pixel = PIXEL_RESET - (reference_preset ? reference_level : 0.0);
    end

    ramp_model reference_ramp_line (
        .clock      (clock),
        .ramp_reset (reference_ramp_reset),
        .trim       (reference_trim),
        .vrst       (reference_vrst),
        .level      (reference_ramp)
    );

    column_model reference_bottom (
        .pixel             (bottom_pixel),
        .ramp              (reference_ramp),
        .az                (reference_az),
        .odd               (1'b0),
        .plate_supply_n    (1'b1),
        .plate_reference_n (1'b0),
        .flipped           (9'd0),
        .cmp               (reference_bottom_cmp)
    );

    column_model reference_top (
        .pixel             (reference_top_pixel),
        .ramp              (reference_ramp),
        .az                (reference_az),
        .odd               (1'b0),
        .plate_supply_n    (1'b1),
        .plate_reference_n (1'b0),
        .flipped           (9'd0),
        .cmp               (reference_top_cmp)
    );

    // only edges within the window count: the comparator model still delivers an edge that it scheduled
    // before the ramp was reset
    always @(posedge reference_bottom_cmp)
        if (reference_bottom_time < 0.0 && !reference_ramp_reset)
            reference_bottom_time = $realtime;

    always @(posedge reference_top_cmp)
        if (reference_top_time < 0.0 && !reference_ramp_reset)
            reference_top_time = $realtime;

    // calibration rows: their number, their window length and the top edges they miss
    int      calibration_rows   = 0;
    int      missing_top_edges  = 0;
    int      window_errors      = 0;
    realtime window_start;
    bit      top_edge_in_window;

    always @(negedge ramp_reset)
        if (dut.calibrating) begin
            calibration_rows++;
            window_start       = $realtime;
            top_edge_in_window = 1'b0;
        end

    always @(posedge cmp_top)
        if (dut.calibrating && !ramp_reset)
            top_edge_in_window = 1'b1;

    always @(posedge ramp_reset)
        if (dut.calibrating && calibration_rows > 0) begin
            if ($realtime - window_start != 1536 * COUNT)
                window_errors++;
            if (!top_edge_in_window)
                missing_top_edges++;
        end

    // the result holds still while it is valid
    logic signed [11:0] valid_result;
    logic               valid_over_range;
    logic               valid_under_range;
    bit                 result_held     = 1'b0;
    int                 result_changes  = 0;

    always @(negedge clock)
        if (result_valid === 1'b1) begin
            if (result_held && (result !== valid_result || over_range !== valid_over_range
                                || under_range !== valid_under_range))
                result_changes++;
            valid_result      = result;
            valid_over_range  = over_range;
            valid_under_range = under_range;
            result_held      = 1'b1;
        end else begin
            result_held = 1'b0;
        end

    // plate controls against AZ in every row: SW2 opens with AZ, SW1 closes two clocks later, SW1 opens two
    // clocks after AZ falls and SW2 closes two clocks after that; each row is judged when its preset rises
    realtime az_rise_time        = -1.0;
    realtime az_fall_time        = -1.0;
    realtime supply_on_time      = -1.0;
    realtime supply_off_time     = -1.0;
    realtime reference_off_time  = -1.0;
    realtime reference_on_time   = -1.0;
    int      plate_rows          = 0;
    int      reference_off_late  = 0;
    int      supply_on_late      = 0;
    int      supply_off_late     = 0;
    int      reference_on_late   = 0;
    string   plate_spacing       = "";
    // set once the reset test has released the logic
    bit      running             = 1'b0;

    always @(posedge az)
        if (running)
            az_rise_time = $realtime;

    always @(negedge az)
        if (running)
            az_fall_time = $realtime;

    always @(negedge plate_supply_n)
        if (running)
            supply_on_time = $realtime;

    always @(posedge plate_supply_n)
        if (running)
            supply_off_time = $realtime;

    always @(posedge plate_reference_n)
        if (running)
            reference_off_time = $realtime;

    always @(negedge plate_reference_n)
        if (running)
            reference_on_time = $realtime;

    always @(posedge preset)
        if (running) begin
            plate_rows++;
            if (reference_off_time != az_rise_time)
                reference_off_late++;
            if (supply_on_time - az_rise_time != 2 * COUNT)
                supply_on_late++;
            if (supply_off_time - az_fall_time != 2 * COUNT)
                supply_off_late++;
            if (reference_on_time - supply_off_time != 2 * COUNT)
                reference_on_late++;
            if (plate_spacing == "" && (reference_off_late + supply_on_late + supply_off_late + reference_on_late) > 0)
                plate_spacing = $sformatf({"row at %0.1f ns: SW2 off %0.1f and SW1 on %0.1f ns after AZ rose, ",
                                           "SW1 off %0.1f and SW2 on %0.1f ns after it fell"},
                                          az_rise_time, reference_off_time - az_rise_time,
                                          supply_on_time - az_rise_time, supply_off_time - az_fall_time,
                                          reference_on_time - az_fall_time);
        end

    // plate levels sampled between clock edges; an unknown level breaks every rule. The logic idles where AZ and
    // the preset are low and the release phase is over
    int plate_overlaps          = 0;
    int supply_outside_az       = 0;
    int reference_during_az     = 0;
    int plate_moved_in_row      = 0;
    int plate_moved_in_idle     = 0;
    int az_low_counts           = 0;

    always @(negedge clock)
        if (running) begin
            az_low_counts = az === 1'b1 ? 0 : az_low_counts + 1;
            if (plate_supply_n === 1'b0 && plate_reference_n === 1'b0)
                plate_overlaps++;
            if (plate_supply_n !== 1'b1 && az !== 1'b1 && az_low_counts > 2)
                supply_outside_az++;
            if (plate_reference_n !== 1'b1 && az === 1'b1)
                reference_during_az++;
            if (preset === 1'b1 && !(plate_supply_n === 1'b1 && plate_reference_n === 1'b0))
                plate_moved_in_row++;
            if (az === 1'b0 && preset === 1'b0 && az_low_counts > 10
                && !(plate_supply_n === 1'b1 && plate_reference_n === 1'b0))
                plate_moved_in_idle++;
        end

    // each victim's edge in the reset window, in counts from the ramp's release
    realtime window_release;
    int      window_index;
    logic    cmp_at_signal_release;
    real     even_reset_edge;
    real     odd_reset_edge;

    always @(posedge az) begin
        window_index    = 0;
        even_reset_edge = -1.0;
        odd_reset_edge  = -1.0;
    end

    always @(negedge ramp_reset) begin
        window_release = $realtime;
        window_index++;
        if (window_index == 2)
            cmp_at_signal_release = cmp;
    end

    // the end of each window of a normal row, and the victim's first edge from the window's release on, up to the
    // next window or row
    realtime window_end  [2];
    realtime window_edge [2] = '{-1.0, -1.0};

    always @(posedge az) begin
        window_edge[0] = -1.0;
        window_edge[1] = -1.0;
    end

    always @(posedge ramp_reset)
        if (window_index == 1 || window_index == 2)
            window_end[window_index - 1] = $realtime;

    always @(posedge cmp)
        if ((window_index == 1 || window_index == 2) && window_edge[window_index - 1] < 0.0)
            window_edge[window_index - 1] = $realtime;

    always @(posedge even_cmp)
        if (ramp_reset === 1'b0 && window_index == 1 && even_reset_edge < 0.0)
            even_reset_edge = ($realtime - window_release) / COUNT;

    always @(posedge odd_cmp)
        if (ramp_reset === 1'b0 && window_index == 1 && odd_reset_edge < 0.0)
            odd_reset_edge = ($realtime - window_release) / COUNT;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input string name, input bit condition, input string detail);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic finish_run;
        $display("summary: checks %0d failures %0d unknown_outputs %0d", checks, failures, unknown_outputs);
        $finish(0);
    endtask

    initial begin
        #(WATCHDOG);
        check("watchdog", 1'b0, $sformatf("no progress in %s", stage));
        finish_run();
    end

    // reset test: every output of the top known while reset is held and after it is released
    task automatic count_unknown(input string name, input bit unknown, inout bit [10:0] seen, input int index,
                                 input string value);
        if (unknown && !seen[index]) begin
            seen[index] = 1'b1;
            unknown_outputs++;
            $display("UNKNOWN %s: %s after reset", name, value);
        end
    endtask

    task automatic sample_outputs(inout bit [10:0] seen);
        count_unknown("az", $isunknown(az), seen, 0, $sformatf("%b", az));
        count_unknown("ramp_reset", $isunknown(ramp_reset), seen, 1, $sformatf("%b", ramp_reset));
        count_unknown("preset", $isunknown(preset), seen, 2, $sformatf("%b", preset));
        count_unknown("trim", $isunknown(trim), seen, 3, $sformatf("%b", trim));
        count_unknown("calibrated", $isunknown(calibrated), seen, 4, $sformatf("%b", calibrated));
        count_unknown("result", $isunknown(result), seen, 5, $sformatf("%b", result));
        count_unknown("over_range", $isunknown(over_range), seen, 6, $sformatf("%b", over_range));
        count_unknown("result_valid", $isunknown(result_valid), seen, 7, $sformatf("%b", result_valid));
        count_unknown("plate_supply_n", $isunknown(plate_supply_n), seen, 8, $sformatf("%b", plate_supply_n));
        count_unknown("plate_reference_n", $isunknown(plate_reference_n), seen, 9, $sformatf("%b", plate_reference_n));
        count_unknown("under_range", $isunknown(under_range), seen, 10, $sformatf("%b", under_range));
    endtask

    task automatic reset_test;
        bit [10:0] seen = '0;
        logic     supply_held;
        logic     reference_held;
        stage = "reset";
        #1 reset_n = 1'b0;
        #(2.5 * COUNT);
        sample_outputs(seen);
        supply_held    = plate_supply_n;
        reference_held = plate_reference_n;
        @(negedge clock) reset_n = 1'b1;
        repeat (2) @(negedge clock);
        running = 1'b1;
        sample_outputs(seen);
        // the plate rests on VREF, SW1 off and SW2 on, through reset and after it
        check("reset_plate", supply_held === 1'b1 && reference_held === 1'b0 && plate_supply_n === 1'b1
                             && plate_reference_n === 1'b0,
              $sformatf("plate_supply_n %b plate_reference_n %b while reset is held, %b %b after", supply_held,
                        reference_held, plate_supply_n, plate_reference_n));
        check("reset_values", az === 1'b0 && ramp_reset === 1'b1 && preset === 1'b0 && trim === 6'd32
                              && calibrated === 1'b0 && result_valid === 1'b0,
              $sformatf("az %b ramp_reset %b preset %b trim %0d calibrated %b result_valid %b",
                        az, ramp_reset, preset, trim, calibrated, result_valid));
    endtask

    // phase order of a row (AZ releases, the ramp is preset 100 ns later, the count starts 100 ns after that)
    // and the lengths of its phases, over two rows back to back
    task automatic phase_order;
        realtime     az_rise;
        realtime     az_fall;
        realtime     preset_rise;
        realtime     release_time;
        realtime     reset_end;
        realtime     signal_start;
        realtime     signal_end;
        realtime     next_row;
        logic [10:0] count_after_release;
        logic [10:0] count_one_later;
        logic        preset_at_signal_end;

        stage = "phase order";
        victim_signal = 0.5;
        @(negedge clock) start_row = 1'b1;
        @(posedge az) az_rise = $realtime;
        @(negedge az) az_fall = $realtime;
        @(posedge preset) preset_rise = $realtime;
        @(negedge ramp_reset) release_time = $realtime;
        #(COUNT / 2) count_after_release = dut.gray;
        #(COUNT) count_one_later = dut.gray;
        @(posedge ramp_reset) reset_end = $realtime;
        @(negedge ramp_reset) signal_start = $realtime;
        @(posedge ramp_reset) begin
            signal_end           = $realtime;
            preset_at_signal_end = preset;
        end
        @(posedge az) next_row = $realtime;
        @(negedge clock) start_row = 1'b0;

        check("auto_zero_length", az_fall - az_rise == 100 * COUNT, $sformatf("%0.1f ns", az_fall - az_rise));
        check("release_before_preset", preset_rise - az_fall == 10 * COUNT,
              $sformatf("preset %0.1f ns after the AZ release", preset_rise - az_fall));
        check("preset_before_count", release_time - preset_rise == 10 * COUNT,
              $sformatf("ramp released %0.1f ns after the preset", release_time - preset_rise));
        check("count_starts_with_ramp", count_after_release == 11'd0 && count_one_later == 11'd1,
              $sformatf("gray %b one half count after the release, %b a count later", count_after_release,
                        count_one_later));
        check("reset_window_length", reset_end - release_time == 224 * COUNT,
              $sformatf("%0.1f ns", reset_end - release_time));
        check("transfer_length", signal_start - reset_end == 100 * COUNT, $sformatf("%0.1f ns", signal_start - reset_end));
        check("signal_window_length", signal_end - signal_start == 1248 * COUNT,
              $sformatf("%0.1f ns", signal_end - signal_start));
        check("preset_through_row", preset_at_signal_end === 1'b1 && preset === 1'b0,
              $sformatf("preset %b at the end of the signal window, %b at the next auto-zero", preset_at_signal_end,
                        preset));
        check("row_length", next_row - az_rise == 1752 * COUNT, $sformatf("%0.1f ns", next_row - az_rise));

        @(posedge result_valid);
        @(negedge result_valid);
    endtask

    task automatic convert(input string name, input real signal, output logic signed [11:0] code,
                           output logic over, output logic under);
        stage = name;
        victim_signal = signal;
        @(negedge clock) start_row = 1'b1;
        @(negedge clock) start_row = 1'b0;
        // read at the readout's last clock, after any late edge
        @(posedge result_valid);
        while (result_valid === 1'b1) begin
            @(negedge clock);
            if (result_valid === 1'b1) begin
                code  = result;
                over  = over_range;
                under = under_range;
            end
        end
        $display("case %s: %0.6f V reads %0d, over_range %b, under_range %b", name, signal, code, over, under);
    endtask

    // full scale of one code under the bench's own timing, from the references' edge times
    task automatic full_scale(input int code, input real level, output real counts);
        reference_trim        = code[5:0];
        reference_level       = level;
        reference_bottom_time = -1.0;
        reference_top_time    = -1.0;
        // the preset and the top reference return during auto-zero, where they move no comparator
        @(posedge clock);
        reference_az <= 1'b1;
        @(posedge clock);
        reference_preset <= 1'b0;
        repeat (99) @(posedge clock);
        reference_az <= 1'b0;
        repeat (10) @(posedge clock);
        reference_preset <= 1'b1;
        repeat (10) @(posedge clock);
        reference_ramp_reset <= 1'b0;
        for (int elapsed = 0; elapsed < LONGEST_RAMP && reference_top_time < 0.0; elapsed++)
            @(posedge clock);
        reference_ramp_reset <= 1'b1;
        if (reference_bottom_time >= 0.0 && reference_top_time >= 0.0)
            counts = (reference_top_time - reference_bottom_time) / COUNT;
        else
            counts = MISSING;
    endtask

    task automatic sweep(input real level);
        real counts;
        stage = $sformatf("exhaustive search at %0.4f V", level);
        for (int code = 0; code < 64; code++) begin
            full_scale(code, level, counts);
            scale[code] = counts;
        end
    endtask

    function automatic int nearest_code;
        int best = 0;
        for (int code = 1; code < 64; code++)
            if (magnitude(scale[code] - TARGET) < magnitude(scale[best] - TARGET))
                best = code;
        return best;
    endfunction

    // the last code whose ramp is still too slow or exact, where the six binary steps end
    function automatic int final_code;
        int last = -1;
        for (int code = 0; code < 64; code++)
            if (scale[code] >= TARGET)
                last = code;
        return last;
    endfunction

    task automatic calibrate(input string name, input real level, output int code);
        stage = name;
        top_level         = level;
        calibration_rows  = 0;
        missing_top_edges = 0;
        window_errors     = 0;
        @(negedge clock) calibrate_request = 1'b1;
        @(negedge clock) calibrate_request = 1'b0;
        @(posedge calibrated);
        code = trim;
        check({name, "_rows"}, calibration_rows == 24 || calibration_rows == 28,
              $sformatf("%0d calibration rows, four for each of six or seven trials", calibration_rows));
        check({name, "_window"}, window_errors == 0,
              $sformatf("%0d calibration windows not 1536 counts long", window_errors));
    endtask

    // calibration against the exhaustive search of the model's full scale over the 64 codes
    task automatic check_calibration(input string name, input int code);
        int best = nearest_code();
        $display("case %s: trim %0d full scale %0.2f counts; nearest code %0d at %0.2f", name, code, scale[code], best,
                 scale[best]);
        check({name, "_full_scale"}, magnitude(scale[code] - TARGET) <= TOLERANCE,
              $sformatf("trim %0d gives %0.2f counts", code, scale[code]));
        check({name, "_exhaustive"}, magnitude(scale[code] - TARGET) <= magnitude(scale[best] - TARGET) + 1.0,
              $sformatf("trim %0d gives %0.2f counts, code %0d gives %0.2f", code, scale[code], best, scale[best]));
    endtask

    // the seventh comparison, with the top reference set so that the target lies a fifth of a code step from
    // one of the two codes
    task automatic seventh_comparison(input string name, input bit next_nearer);
        int  last;
        int  code;
        real fraction;
        real level;
        real slow_distance;
        real fast_distance;

        sweep(1.0);
        last = final_code();
        if (last < 0 || last > 62) begin
            check({name, "_case"}, 1'b0, $sformatf("the search would end at %0d, which has no code above", last));
            return;
        end
        fraction = next_nearer ? 0.2 : 0.8;
        level    = TARGET / (scale[last + 1] + fraction * (scale[last] - scale[last + 1]));
        sweep(level);
        slow_distance = scale[last] - TARGET;
        fast_distance = TARGET - scale[last + 1];
        check({name, "_case"}, final_code() == last && (next_nearer ? fast_distance + 2.0 < slow_distance
                                                                    : slow_distance + 2.0 < fast_distance),
              $sformatf("at %0.4f V code %0d gives %0.2f and code %0d gives %0.2f", level, last, scale[last],
                        last + 1, scale[last + 1]));
        calibrate(name, level, code);
        $display("case %s: top reference %0.4f V, final code %0d at %0.2f, next %0.2f, trim %0d", name, level, last,
                 scale[last], scale[last + 1], code);
        check(name, code == (next_nearer ? last + 1 : last),
              $sformatf("trim %0d, expected %0d", code, next_nearer ? last + 1 : last));
    endtask

    task automatic conversions;
        logic signed [11:0] code;
        logic               over;
        logic               under;
        real                counts_per_volt;
        real                expected;

        counts_per_volt = scale[trim];

        convert("dark_below_reset", -1.5 * LSB, code, over, under);
        check("dark_below_reset", (code == -1 || code == -2) && !over && !under,
              $sformatf("code %0d over_range %b under_range %b, expected -1 or -2", code, over, under));

        convert("minus_two_lsb", -2.0 * LSB, code, over, under);
        expected = -2.0 * LSB * counts_per_volt;
        check("minus_two_lsb", code < 0 && magnitude(code - expected) <= 1.0 && !over && !under,
              $sformatf("code %0d over_range %b under_range %b, expected %0.2f", code, over, under, expected));

        convert("zero", 0.0, code, over, under);
        check("zero", code == 0 && !over && !under,
              $sformatf("code %0d over_range %b under_range %b", code, over, under));

        convert("half_scale", 0.5, code, over, under);
        expected = 0.5 * counts_per_volt;
        check("half_scale", magnitude(code - expected) <= 1.0 && !over && !under,
              $sformatf("code %0d over_range %b under_range %b, expected %0.2f", code, over, under, expected));

        // the top of the range lands within a count of the saturation code
        convert("one_volt", 1.0, code, over, under);
        expected = counts_per_volt;
        check("one_volt", magnitude(code - (expected < 1023.0 ? expected : 1023.0)) <= 1.0 && !under
                          && (expected < 1022.5 ? !over : expected > 1024.5 ? over : 1'b1),
              $sformatf("code %0d over_range %b under_range %b, expected %0.2f", code, over, under, expected));

        convert("over_range", 1.2, code, over, under);
        check("over_range", code == 1023 && over && !under,
              $sformatf("code %0d over_range %b under_range %b", code, over, under));
    endtask

    // a calibration requested in the middle of a row starts once that row has been read out
    task automatic request_during_row(input int expected_trim);
        logic signed [11:0] code;
        logic               over;
        real                expected;

        stage = "calibration request during a row";
        victim_signal     = 0.5;
        top_level         = 1.0;
        calibration_rows  = 0;
        window_errors     = 0;
        expected          = 0.5 * scale[trim];
        @(negedge clock) start_row = 1'b1;
        @(negedge clock) start_row = 1'b0;
        @(negedge ramp_reset);
        @(negedge ramp_reset);
        @(negedge clock) calibrate_request = 1'b1;
        @(negedge clock) calibrate_request = 1'b0;
        @(posedge result_valid);
        #1;
        code = result;
        over = over_range;
        $display("case request_during_row: the row reads %0d, over_range %b", code, over);
        check("request_waits_for_row", magnitude(code - expected) <= 1.0 && !over && !dut.calibrating,
              $sformatf("the row read %0d over_range %b, expected %0.2f, calibrating %b", code, over, expected,
                        dut.calibrating));
        @(posedge calibrated);
        check("request_during_row", trim == expected_trim && (calibration_rows == 24 || calibration_rows == 28),
              $sformatf("trim %0d after %0d rows, expected %0d", trim, calibration_rows, expected_trim));
    endtask

    // plate controls of every row of the run, normal and calibration rows alike
    task automatic plate_checks;
        $display("case plate_controls: %0d rows judged", plate_rows);
        check("plate_rows", plate_rows > 0, "no row reached its preset");
        check("plate_reference_off_with_az", reference_off_late == 0,
              $sformatf("%0d of %0d rows; first: %s", reference_off_late, plate_rows, plate_spacing));
        check("plate_supply_on_after_az", supply_on_late == 0,
              $sformatf("%0d of %0d rows; first: %s", supply_on_late, plate_rows, plate_spacing));
        check("plate_supply_off_after_release", supply_off_late == 0,
              $sformatf("%0d of %0d rows; first: %s", supply_off_late, plate_rows, plate_spacing));
        check("plate_reference_on_after_supply_off", reference_on_late == 0,
              $sformatf("%0d of %0d rows; first: %s", reference_on_late, plate_rows, plate_spacing));
        check("plate_break_before_make", plate_overlaps == 0,
              $sformatf("both plate switches on for %0d clocks", plate_overlaps));
        check("plate_supply_only_in_auto_zero", supply_outside_az == 0,
              $sformatf("SW1 on for %0d clocks past the second clock after AZ fell", supply_outside_az));
        check("plate_reference_off_in_auto_zero", reference_during_az == 0,
              $sformatf("SW2 on or unknown for %0d clocks while AZ was high", reference_during_az));
        check("plate_held_through_row", plate_moved_in_row == 0,
              $sformatf("plate off VREF for %0d clocks from a preset through its readout", plate_moved_in_row));
        check("plate_idle", plate_moved_in_idle == 0,
              $sformatf("plate off VREF for %0d clocks between rows", plate_moved_in_idle));
    endtask

    // an odd column reads what an even one reads, its edges later by the shift in both windows
    task automatic odd_conversion(input string name, input real signal);
        logic signed [11:0] even_code;
        logic signed [11:0] odd_code;
        logic               even_over;
        logic               odd_over;
        logic               even_under;
        logic               odd_under;
        real                shift;

        convert({name, "_even"}, signal, even_code, even_over, even_under);
        victim_odd = 1'b1;
        convert({name, "_odd"}, signal, odd_code, odd_over, odd_under);
        victim_odd = 1'b0;
        shift = SHIFT_COUNTS * scale[trim] / 1024.0;
        $display({"case %s_odd: reset edges %0.2f counts (even) and %0.2f (odd) after the release, ",
                  "%0.2f apart against %0.2f"},
                 name, even_reset_edge, odd_reset_edge, odd_reset_edge - even_reset_edge, shift);
        check({name, "_odd"}, magnitude(odd_code - even_code) <= 1 && odd_over === even_over
                              && odd_under === even_under,
              $sformatf("odd code %0d over_range %b under_range %b, even %0d over_range %b under_range %b", odd_code,
                        odd_over, odd_under, even_code, even_over, even_under));
        check({name, "_odd_shift"}, even_reset_edge > 0.0 && odd_reset_edge > 0.0
                                    && magnitude(odd_reset_edge - even_reset_edge - shift) <= 1.5,
              $sformatf("reset edges %0.2f and %0.2f counts, %0.2f apart, expected %0.2f", even_reset_edge,
                        odd_reset_edge, odd_reset_edge - even_reset_edge, shift));
    endtask

    // a pixel above its reset level reads the same code and flags in both parities: its own code down to the
    // readout's floor of -32, and the floor with under_range beyond it, whether the comparator crossed inside the
    // signal window or was already high as it opened
    task automatic above_reset(input string name, input real rise);
        logic signed [11:0] code;
        logic               over;
        logic               under;
        real                expected;
        bit                 floored;

        expected = -rise * scale[trim] / 1024.0;
        floored  = expected < -32.5;
        for (int parity = 0; parity < 2; parity++) begin
            string column;
            string opened;
            column     = parity == 0 ? "even" : "odd";
            victim_odd = parity[0];
            convert({name, "_", column}, -rise * LSB, code, over, under);
            opened = cmp_at_signal_release === 1'b1 ? "high" : "low";
            $display("case %s_%s: comparator %s as the signal window opened", name, column, opened);
            check({name, "_", column}, !over && (floored ? code == -32 && under
                                                         : magnitude(code - expected) <= 1.0 && !under),
                  $sformatf("code %0d over_range %b under_range %b, expected %0.2f%s", code, over, under, expected,
                            floored ? " clipped to -32 with under_range" : ""));
        end
        victim_odd = 1'b0;
    endtask

    // the victim's edge, in ns from the end of a window, for a signal or a drop of the pixel after auto-zero;
    // a later edge is lost by the comparator and reads as one too late
    task automatic edge_after_end(input int index, input real level, output real after);
        logic signed [11:0] code;
        logic               over;
        logic               under;
        if (index == 0)
            victim_reset_drop = level;
        convert($sformatf("search_%0d", index), index == 0 ? 0.5 : level, code, over, under);
        after = window_edge[index] < 0.0 ? MISSING : window_edge[index] - window_end[index];
    endtask

    // the pixel level whose edge comes 15 ns after the window's end, by bisection; the model delivers an edge due
    // within its reversal time of the ramp falling back
    task automatic late_level(input int index, input real low, input real high, output real level);
        real after;
        for (int step = 0; step < 40; step++) begin
            level = (low + high) / 2.0;
            edge_after_end(index, level, after);
            if (magnitude(after - LATE) < 0.2)
                return;
            if (after > LATE)
                high = level;
            else
                low = level;
        end
    endtask

    task automatic late_edges;
        logic signed [11:0] code;
        logic               over;
        logic               under;
        real                level;
        real                after;

        // signal crossing in the last delay of the signal window
        stage = "late signal edge";
        late_level(1, 1.0, 1.2, level);
        convert("late_signal_edge", level, code, over, under);
        after = window_edge[1] - window_end[1];
        $display("case late_signal_edge: edge %0.2f ns after the signal window's end", after);
        check("late_signal_edge", window_edge[1] >= 0.0 && magnitude(after - LATE) < 0.5 && code == 1023 && over
                                  && !under,
              $sformatf("edge %0.2f ns after the end, code %0d over_range %b under_range %b", after, code, over, under));

        // reset crossing in the last delay of the reset window, so that its edge comes in the transfer
        stage = "late reset edge";
        late_level(0, 0.0, 0.3, level);
        victim_reset_drop = level;
        convert("transfer_edge", 0.5, code, over, under);
        victim_reset_drop = 0.0;
        after = window_edge[0] - window_end[0];
        $display("case transfer_edge: pixel %0.6f V below its auto-zero level, edge %0.2f ns after the reset window's end",
                 level, after);
        check("transfer_edge", window_edge[0] >= 0.0 && magnitude(after - LATE) < 0.5 && cmp_at_signal_release === 1'b0
                               && code == 1023 && over && !under,
              $sformatf("edge %0.2f ns after the end, comparator %b as the signal window opened, code %0d over_range %b under_range %b",
                        after, cmp_at_signal_release, code, over, under));
    endtask

    initial begin
        int code;

        if (!$value$plusargs("ramp=%s", ramp_case))
            ramp_case = "none";
        reset_test();

        // the ramp model sets its held level and its slope only on a change of its inputs, so the reference
        // ramp's preset, reset level and trim start unset
        reference_preset = 1'b0;

        if (ramp_case == "typical") begin
            phase_order();

            sweep(1.0);
            calibrate("calibration", 1.0, code);
            check_calibration("calibration", code);
            check("calibration_edges", missing_top_edges == 0,
                  $sformatf("%0d calibration rows without a top edge at the typical ramp", missing_top_edges));
            conversions();
            request_during_row(code);

            odd_conversion("zero", 0.0);
            odd_conversion("half_scale", 0.5);
            odd_conversion("one_volt", 1.0);

            above_reset("above_reset_20_lsb", 20.0);
            above_reset("above_reset_48_lsb", 48.0);
            above_reset("above_reset_100_lsb", 100.0);
            late_edges();

            seventh_comparison("seventh_next_code", 1'b1);
            seventh_comparison("seventh_final_code", 1'b0);
            check("result_steady", result_changes == 0,
                  $sformatf("the result changed %0d times while result_valid was high", result_changes));
            plate_checks();
        end else if (ramp_case == "slow") begin
            sweep(1.0);
            calibrate("slow_calibration", 1.0, code);
            check_calibration("slow_calibration", code);
            $display("case slow_calibration: %0d of %0d calibration rows without a top edge", missing_top_edges,
                     calibration_rows);
            check("slow_top_missing", missing_top_edges > 0,
                  "every calibration row saw its top edge, so the case misses its aim");
            // the longest delay with the largest shift puts an odd column's edges latest in their windows
            odd_conversion("slow_zero", 0.0);
            odd_conversion("slow_one_volt", 1.0);
            plate_checks();
        end else if (ramp_case == "fast") begin
            sweep(1.0);
            calibrate("fast_calibration", 1.0, code);
            check_calibration("fast_calibration", code);
            check("fast_code_zero", code == 0 && calibration_rows == 28,
                  $sformatf("trim %0d after %0d rows, expected code 0 after a seventh trial at 0", code,
                            calibration_rows));
            plate_checks();
        end else begin
            check("ramp_case", 1'b0, $sformatf("+ramp=%s names no case", ramp_case));
        end

        finish_run();
    end

endmodule
