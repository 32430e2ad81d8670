`timescale 1ns / 1ps

// one vector each way because Verilator's d_cosim wrapper reorders separate ports;
// d_cosim maps the first node of each list in the deck onto the most significant bit.
// the ramp control leaves as its complement (ramp_release), as in sequencer_cosim, so that it reads as
// reset before the logic first runs. The column's own capture is not used, so cmp stays low.
// No output changes as the calibration ends: an output that changed on its last clock, while the analog side
// took 2 ns steps, drew a time reversal of about 1 ns from the Icarus shim. The ramp therefore takes the trim
// code one clock late, in the first count of a row's auto-zero, and holds the code under trial once calibrated
// rises; the kept code and the end of the calibration are printed instead
module logic_cosim (
    input  logic [5:0] inputs,
    output logic [8:0] outputs
);

    logic        clock;
    logic        reset_n;
    logic        start_row;
    logic        calibrate_request;
    logic        cmp_bottom;
    logic        cmp_top;

    logic        az;
    logic        plate_supply_n;
    logic        plate_reference_n;
    logic        ramp_reset;
    logic        preset;
    logic [5:0]  trim;
    logic        calibrated;
    logic [11:0] result;
    logic        over_range;
    logic        under_range;
    logic        result_valid;
    logic [5:0]  ramp_trim;
    realtime     ended;

    assign {clock, reset_n, start_row, calibrate_request, cmp_bottom, cmp_top} = inputs;

    missca_logic top (
        .clock             (clock),
        .reset_n           (reset_n),
        .start_row         (start_row),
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

    // 32 is the logic's code after reset, so that this output does not change on the first clock either
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            ramp_trim <= 6'd32;
        else if (!calibrated)
            ramp_trim <= trim;

    always @(posedge calibrated) begin
        ended = $realtime;
        #1 $display("calibrated at %0.3f ns with trim code %0d", ended, trim);
    end

    assign outputs = {az, !ramp_reset, preset, ramp_trim};

endmodule
