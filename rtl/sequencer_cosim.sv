`timescale 1ns / 1ps

// one vector each way because Verilator's d_cosim wrapper reorders separate ports;
// d_cosim maps the first node of each list in the deck onto the most significant bit.
// d_cosim's outputs read 0 until the logic runs, through the operating point too, so the ramp control
// leaves as its complement (ramp_release): the operating point then finds the integrator held at its reset level.
// The plate controls stay inside: an output of their own stopped ngspice with a time reversal in the Icarus shim
// at their first edge after the release
module sequencer_cosim (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

    logic clock;
    logic reset_n;
    logic start;
    logic calibrate;

    logic        az;
    logic        plate_supply_n;
    logic        plate_reference_n;
    logic        ramp_reset;
    logic        ramp_release;
    logic        preset;
    logic        clear_n;
    logic        count_enable;
    logic        count_load;
    logic [10:0] count_preset;
    logic        phase;
    logic        window;
    logic        opening;
    logic        readout;
    logic        row_done;

    assign {clock, reset_n, start, calibrate} = inputs;

    sequencer rows (
        .clock             (clock),
        .reset_n           (reset_n),
        .start             (start),
        .calibrate         (calibrate),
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

    assign ramp_release = !ramp_reset;
    assign outputs      = {az, ramp_release, preset, clear_n, count_enable, count_load, phase, window, readout, row_done};

endmodule
