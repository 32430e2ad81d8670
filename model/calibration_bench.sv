`timescale 1ns / 1ps

module calibration_bench;

    import model_parameters::*;

    localparam real LSB         = 1.0 / 1024.0;
    localparam real COUNT       = 10.0;
    localparam real PIXEL_RESET = 1.6;
    localparam int  MID_CODE    = 32;
    // a calibration is 28 trials of about 1720 counts each, so 100000 counts bound it
    localparam int  LONGEST     = 100000;

    logic               clock             = 1'b0;
    logic               reset_n           = 1'b0;
    logic               calibrate_request = 1'b0;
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

    real vrst;
    real ramp;
    real top_pixel;

    always #(COUNT / 2) clock = ~clock;

    missca_logic logic_top (
        .clock             (clock),
        .reset_n           (reset_n),
        .start_row         (1'b0),
        .calibrate_request (calibrate_request),
        .cmp               (1'b0),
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

    // bench references: VRST steps 64 lsb down on the preset, and the top reference's pixel falls 1 V with it
    always @(preset) begin
        vrst      = VRST_REST - (preset === 1'b1 ? 64.0 * LSB : 0.0);
        top_pixel = PIXEL_RESET - (preset === 1'b1 ? 1.0 : 0.0);
    end

    ramp_model ramp_line (
        .clock      (clock),
        .ramp_reset (ramp_reset),
        .trim       (trim),
        .vrst       (vrst),
        .level      (ramp)
    );

    // both references are even columns; a shared parity is what matters, since the calibration counts between them
    column_model bottom_reference (
        .pixel             (PIXEL_RESET),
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

    // unquantised full scale of each calibration row, the time between the reference edges, by trim code
    realtime bottom_time;
    real     full_scale [64];
    int      converted  [64];
    int      rows = 0;

    initial
        for (int code = 0; code < 64; code++) begin
            full_scale[code] = 0.0;
            converted[code]  = 0;
        end

    // edges outside the calibration window belong to no trial
    always @(posedge cmp_bottom)
        if (logic_top.window)
            bottom_time = $realtime;

    always @(posedge cmp_top)
        if (logic_top.window) begin
            full_scale[trim] += ($realtime - bottom_time) / COUNT;
            converted[trim]++;
        end

    always @(posedge logic_top.window)
        rows++;

    initial begin
        vrst      = VRST_REST;
        top_pixel = PIXEL_RESET;
        repeat (3) @(negedge clock);
        reset_n = 1'b1;
        repeat (2) @(negedge clock);
        calibrate_request = 1'b1;
        @(negedge clock);
        calibrate_request = 1'b0;

        fork
            wait (calibrated === 1'b1);
            begin
                repeat (LONGEST) @(posedge clock);
                $display("FATAL calibration did not end within %0d counts", LONGEST);
                $finish;
            end
        join_any
        disable fork;

        if ($isunknown(trim)) begin
            $display("FATAL the trim code is unknown after calibration");
            $finish;
        end
        if (converted[trim] == 0) begin
            $display("FATAL no calibration row converted both references at the chosen code %0d", trim);
            $finish;
        end
        $display("trim_code = %0d", trim);
        $display("calibration_rows = %0d", rows);
        $display("model_counts = %.4f", full_scale[trim] / converted[trim]);
        $finish;
    end

endmodule
