`timescale 1ns / 1ps

module missca_logic (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               start_row,
    input  logic               calibrate_request,
    input  logic               cmp,
    input  logic               cmp_bottom,
    input  logic               cmp_top,
    output logic               az,
    output logic               plate_supply_n,
    output logic               plate_reference_n,
    output logic               ramp_reset,
    output logic               preset,
    output logic [5:0]         trim,
    output logic               calibrated,
    output logic signed [11:0] result,
    output logic               over_range,
    output logic               under_range,
    output logic               result_valid
);

    logic        reset_meta;
    logic        reset_sync_n;
    logic        sequencer_start;
    logic        sequencer_idle;
    logic        clear_n;
    logic        count_enable;
    logic        count_load;
    logic [10:0] count_preset;
    logic        phase;
    logic        window;
    logic        opening;
    logic        readout;
    logic        row_done;

    logic        calibration_start;
    logic        calibration_row_start;
    logic        calibrating;
    logic        request_previous;
    logic        calibration_pending;

    logic [10:0] gray;
    logic [10:0] reset_gray;
    logic [10:0] signal_gray;
    logic        reset_valid;
    logic        signal_valid;
    logic        opened_high;

    // reset takes hold at once and ends on a clock edge, so that every register leaves reset on the same edge
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // the sequencer rests with AZ and the preset low and the capture released only between rows
    assign sequencer_idle = !az && !preset && clear_n;

    // a calibration request waits for the row in progress to end, and rows asked for meanwhile are ignored
    always_ff @(posedge clock or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            request_previous    <= 1'b0;
            calibration_pending <= 1'b0;
        end else begin
            request_previous <= calibrate_request;
            if (calibrate_request && !request_previous)
                calibration_pending <= 1'b1;
            else if (sequencer_idle)
                calibration_pending <= 1'b0;
        end
    end

    assign calibration_start = calibration_pending && sequencer_idle;
    assign sequencer_start   = (calibration_pending || calibrating) ? calibration_row_start : start_row;

    gray_counter counter (
        .clock   (clock),
        .reset_n (reset_sync_n),
        .enable  (count_enable),
        .load    (count_load),
        .preset  (count_preset),
        .gray    (gray)
    );

    sequencer rows (
        .clock             (clock),
        .reset_n           (reset_sync_n),
        .start             (sequencer_start),
        .calibrate         (calibrating),
        .az                (az),
        .plate_supply_n    (plate_supply_n),
        .plate_reference_n (plate_reference_n),
        .ramp_reset        (ramp_reset),
        .preset            (preset),
        .clear_n           (clear_n),
        .count_enable      (count_enable),
        .count_load        (count_load),
        .count_preset      (count_preset),
        .phase             (phase),
        .window            (window),
        .opening           (opening),
        .readout           (readout),
        .row_done          (row_done)
    );

    calibration trim_search (
        .clock       (clock),
        .reset_n     (reset_sync_n),
        .start       (calibration_start),
        .window      (window),
        .row_done    (row_done),
        .bottom_edge (cmp_bottom),
        .top_edge    (cmp_top),
        .row_start   (calibration_row_start),
        .calibrate   (calibrating),
        .trim        (trim),
        .done        (calibrated)
    );

    capture column (
        .clear_n      (clear_n),
        .phase        (phase),
        .window       (window),
        .opening      (opening),
        .cmp          (cmp),
        .gray         (gray),
        .reset_gray   (reset_gray),
        .signal_gray  (signal_gray),
        .reset_valid  (reset_valid),
        .signal_valid (signal_valid),
        .opened_high  (opened_high)
    );

    readout subtraction (
        .reset_gray   (reset_gray),
        .signal_gray  (signal_gray),
        .reset_valid  (reset_valid),
        .signal_valid (signal_valid),
        .opened_high  (opened_high),
        .result       (result),
        .over_range   (over_range),
        .under_range  (under_range)
    );

    // a calibration row converts the references, not this column, and keeps phase low. readout and phase
    // are registers and one never rises on the edge where the other falls, so the gate cannot glitch; a
    // registered copy would still be high on the edge where a row started back to back clears the captures
    assign result_valid = readout && phase;

endmodule
