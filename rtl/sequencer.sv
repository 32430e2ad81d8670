`timescale 1ns / 1ps

module sequencer (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic        calibrate,
    output logic        az,
    output logic        plate_supply_n,
    output logic        plate_reference_n,
    output logic        ramp_reset,
    output logic        preset,
    output logic        clear_n,
    output logic        count_enable,
    output logic        count_load,
    output logic [10:0] count_preset,
    output logic        phase,
    output logic        window,
    output logic        opening,
    output logic        readout,
    output logic        row_done
);

    localparam int AUTO_ZERO_COUNTS          = 100;
    localparam int RELEASE_COUNTS            = 10;
    localparam int PRESET_COUNTS             = 10;
    localparam int RESET_WINDOW_COUNTS       = 224;
    localparam int TRANSFER_COUNTS           = 100;
    localparam int SIGNAL_WINDOW_COUNTS      = 1248;
    localparam int CALIBRATION_WINDOW_COUNTS = 1536;
    localparam int READOUT_COUNTS            = 60;
    // clocks between the two plate switches' edges, so that they never conduct together
    localparam int PLATE_BREAK_COUNTS        = 2;

    typedef enum logic [3:0] {
        IDLE,
        AUTO_ZERO,
        RELEASE,
        PRESET,
        RESET_WINDOW,
        TRANSFER,
        SIGNAL_WINDOW,
        CALIBRATION_WINDOW,
        READOUT
    } state_t;

    state_t      state;
    state_t      state_next;
    logic [10:0] remaining;
    logic [10:0] remaining_next;
    logic        calibration_row;
    logic        calibration_row_next;

    function automatic logic [10:0] last_count(input state_t entered);
        case (entered)
            AUTO_ZERO:          return 11'(AUTO_ZERO_COUNTS - 1);
            RELEASE:            return 11'(RELEASE_COUNTS - 1);
            PRESET:             return 11'(PRESET_COUNTS - 1);
            RESET_WINDOW:       return 11'(RESET_WINDOW_COUNTS - 1);
            TRANSFER:           return 11'(TRANSFER_COUNTS - 1);
            SIGNAL_WINDOW:      return 11'(SIGNAL_WINDOW_COUNTS - 1);
            CALIBRATION_WINDOW: return 11'(CALIBRATION_WINDOW_COUNTS - 1);
            READOUT:            return 11'(READOUT_COUNTS - 1);
            default:            return '0;
        endcase
    endfunction

    // phase order
    always_comb begin
        state_next           = state;
        remaining_next       = remaining - 11'd1;
        calibration_row_next = calibration_row;

        if (state == IDLE || (state == READOUT && remaining == 0)) begin
            // a start held high runs rows back to back
            if (start) begin
                state_next           = AUTO_ZERO;
                calibration_row_next = calibrate;
            end else begin
                state_next = IDLE;
            end
        end else if (remaining == 0) begin
            case (state)
                AUTO_ZERO:          state_next = RELEASE;
                RELEASE:            state_next = PRESET;
                PRESET:             if (calibration_row) state_next = CALIBRATION_WINDOW;
                                    else state_next = RESET_WINDOW;
                RESET_WINDOW:       state_next = TRANSFER;
                TRANSFER:           state_next = SIGNAL_WINDOW;
                SIGNAL_WINDOW:      state_next = READOUT;
                CALIBRATION_WINDOW: state_next = READOUT;
                default:            state_next = IDLE;
            endcase
        end

        if (state_next != state || (state == READOUT && remaining == 0))
            remaining_next = last_count(state_next);
        else if (state == IDLE)
            remaining_next = '0;
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state           <= IDLE;
            remaining       <= '0;
            calibration_row <= 1'b0;
        end else begin
            state           <= state_next;
            remaining       <= remaining_next;
            calibration_row <= calibration_row_next;
        end
    end

    // controls of each phase
    logic az_next;
    logic plate_supply_n_next;
    logic plate_reference_n_next;
    logic ramp_reset_next;
    logic preset_next;
    logic clear_n_next;
    logic count_next;
    logic phase_next;
    logic readout_next;

    always_comb begin
        az_next                = 1'b0;
        plate_supply_n_next    = 1'b1;
        plate_reference_n_next = 1'b0;
        ramp_reset_next        = 1'b1;
        preset_next            = 1'b1;
        clear_n_next           = 1'b1;
        count_next             = 1'b0;
        phase_next             = 1'b0;
        readout_next           = 1'b0;
        case (state_next)
            IDLE: preset_next = 1'b0;
            // the capture registers stay cleared until the count starts, because the comparator may flip when
            // auto-zero releases and a capture then would shadow the crossing
            AUTO_ZERO: begin
                az_next                = 1'b1;
                // an odd column's shift plate leaves VREF on the first edge and charges to VDDA while AZ is high
                plate_supply_n_next    = remaining_next > 11'(AUTO_ZERO_COUNTS - 1 - PLATE_BREAK_COUNTS);
                plate_reference_n_next = 1'b1;
                preset_next            = 1'b0;
                clear_n_next           = 1'b0;
            end
            RELEASE: begin
                // and returns to VREF once AZ is open, which steps the comparator input down by the shift
                plate_supply_n_next    = remaining_next <= 11'(RELEASE_COUNTS - 1 - PLATE_BREAK_COUNTS);
                plate_reference_n_next = remaining_next > 11'(RELEASE_COUNTS - 1 - 2 * PLATE_BREAK_COUNTS);
                preset_next            = 1'b0;
                clear_n_next           = 1'b0;
            end
            PRESET: clear_n_next = 1'b0;
            RESET_WINDOW, CALIBRATION_WINDOW: begin
                ramp_reset_next = 1'b0;
                count_next      = 1'b1;
            end
            // phase turns half way through, away from both windows' edges, so that no comparator edge meets a
            // change of phase and of the window together
            TRANSFER: phase_next = remaining_next < 11'(TRANSFER_COUNTS / 2);
            SIGNAL_WINDOW: begin
                ramp_reset_next = 1'b0;
                count_next      = 1'b1;
                phase_next      = 1'b1;
            end
            READOUT: begin
                readout_next = 1'b1;
                phase_next   = !calibration_row_next;
            end
            default: ;
        endcase
    end

    // registered, so that no decoder glitch reaches the analog control lines
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            az                <= 1'b0;
            plate_supply_n    <= 1'b1;
            plate_reference_n <= 1'b0;
            ramp_reset        <= 1'b1;
            preset            <= 1'b0;
            clear_n           <= 1'b0;
            count_enable      <= 1'b0;
            count_load        <= 1'b1;
            phase             <= 1'b0;
            window            <= 1'b0;
            opening           <= 1'b0;
            readout           <= 1'b0;
            row_done          <= 1'b0;
        end else begin
            az                <= az_next;
            plate_supply_n    <= plate_supply_n_next;
            plate_reference_n <= plate_reference_n_next;
            ramp_reset        <= ramp_reset_next;
            preset            <= preset_next;
            clear_n           <= clear_n_next;
            count_enable      <= count_next;
            count_load        <= !count_next;
            phase             <= phase_next;
            window            <= count_next;
            opening           <= count_next && !window;
            readout           <= readout_next;
            row_done          <= state == READOUT && remaining == 0;
        end
    end

    assign count_preset = '0;

endmodule
