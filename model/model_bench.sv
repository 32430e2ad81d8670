`timescale 1ns / 1ps
// the model bench writes model_parameters.svh in its run folder; other benches name a file of their own
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model_parameters.svh"
`endif
`include `MODEL_PARAMETERS
`timescale 1ns / 1ps

module model_bench;

    import model_parameters::*;

    localparam int  COLUMNS       = 64;
    localparam real LSB           = 1.0 / 1024.0;
    localparam int  AUTO_ZERO     = 100;
    localparam int  RELEASE       = 10;
    localparam int  PRESET        = 10;
    localparam int  RESET_WINDOW  = 224;
    localparam int  TRANSFER      = 100;
    localparam int  SIGNAL_WINDOW = 1248;
    localparam int  READOUT       = 60;
    localparam int  PLATE_BREAK   = 2;
    localparam real PIXEL_REST    = 1.6;

    logic               clock = 1'b0;
    logic               reset_n;
    logic               az;
    logic               plate_supply_n;
    logic               plate_reference_n;
    logic               odd;
    logic               ramp_reset;
    logic               clear_n;
    logic               count_enable;
    logic               count_load;
    logic               phase;
    logic               window_previous = 1'b0;
    logic               opening;
    logic        [ 5:0] trim;
    logic        [10:0] gray;
    logic        [ 8:0] flipped;
    logic [COLUMNS-1:0] cmp;
    logic               quiet;
    realtime            released      [2];
    realtime            reset_edge    [COLUMNS];
    realtime            signal_edge   [COLUMNS];
    real                vrst;
    real                ramp;
    real                pixel         [COLUMNS];
    real                inputs        [$];
    logic signed [11:0] result        [COLUMNS];
    logic               over_range    [COLUMNS];
    logic               under_range   [COLUMNS];

    always #5 clock = ~clock;

    // the count runs exactly while a window is open, as the sequencer's window does
    always @(posedge clock)
        window_previous <= count_enable;

    assign opening = count_enable && !window_previous;

    gray_counter counter (
        .clock  (clock),
        .reset_n(reset_n),
        .enable (count_enable),
        .load   (count_load),
        .preset (11'd0),
        .gray   (gray)
    );

    ramp_model ramp_model (
        .clock     (clock),
        .ramp_reset(ramp_reset),
        .trim      (trim),
        .vrst      (vrst),
        .level     (ramp)
    );

    // the bench's own columns are each other's neighbours, spread across the range
    always @(cmp or quiet)
        flipped = quiet ? 9'd0 : $rtoi($countones(cmp) * NEIGHBOURS / COLUMNS);

    for (genvar index = 0; index < COLUMNS; index++) begin : columns
        logic [10:0] reset_gray;
        logic [10:0] signal_gray;
        logic        reset_valid;
        logic        signal_valid;
        logic        opened_high;

        // first edge in each window, from its release, for the code before the count quantises it
        always @(posedge cmp[index])
            if (!phase && reset_edge[index] < 0)
                reset_edge[index] = $realtime - released[0];
            else if (phase && signal_edge[index] < 0)
                signal_edge[index] = $realtime - released[1];

        column_model column (
            .pixel            (pixel[index]),
            .ramp             (ramp),
            .az               (az),
            .odd              (odd),
            .plate_supply_n   (plate_supply_n),
            .plate_reference_n(plate_reference_n),
            .flipped          (flipped),
            .cmp              (cmp[index])
        );

        capture capture (
            .clear_n     (clear_n),
            .phase       (phase),
            .window      (count_enable),
            .opening     (opening),
            .cmp         (cmp[index]),
            .gray        (gray),
            .reset_gray  (reset_gray),
            .signal_gray (signal_gray),
            .reset_valid (reset_valid),
            .signal_valid(signal_valid),
            .opened_high (opened_high)
        );

        readout readout (
            .reset_gray  (reset_gray),
            .signal_gray (signal_gray),
            .reset_valid (reset_valid),
            .signal_valid(signal_valid),
            .opened_high (opened_high),
            .result      (result[index]),
            .over_range  (over_range[index]),
            .under_range (under_range[index])
        );
    end

    task automatic clear_edges();
        for (int index = 0; index < COLUMNS; index++) begin
            reset_edge[index]  = -1.0;
            signal_edge[index] = -1.0;
        end
    endtask

    function automatic real edge_code(input int index);
        if (reset_edge[index] < 0 || signal_edge[index] < 0)
            return -9999.0;
        return (signal_edge[index] - reset_edge[index]) / 10.0;
    endfunction

    function automatic real reset_edge_counts(input int index);
        return reset_edge[index] < 0 ? -9999.0 : reset_edge[index] / 10.0;
    endfunction

    task automatic wait_counts(input int counts);
        repeat (counts) @(posedge clock);
    endtask

    // count loaded to zero on the edge that releases the ramp
    task automatic window(input int counts);
        count_load <= 1'b1;
        @(posedge clock);
        released[phase] = $realtime;
        count_load   <= 1'b0;
        count_enable <= 1'b1;
        ramp_reset   <= 1'b0;
        wait_counts(counts);
        ramp_reset   <= 1'b1;
        count_enable <= 1'b0;
    endtask

    task automatic row(input int first, input int file);
        for (int index = 0; index < COLUMNS; index++)
            pixel[index] = PIXEL_REST;
        clear_edges();
        clear_n           <= 1'b0;
        az                <= 1'b1;
        plate_reference_n <= 1'b1;
        phase             <= 1'b0;
        vrst               = VRST_REST;
        wait_counts(PLATE_BREAK);
        plate_supply_n <= 1'b0;
        wait_counts(AUTO_ZERO - PLATE_BREAK);
        clear_n <= 1'b1;
        az      <= 1'b0;
        // an odd column's plate steps from VDDA to VREF after the release, break before make
        wait_counts(PLATE_BREAK);
        plate_supply_n <= 1'b1;
        wait_counts(PLATE_BREAK);
        plate_reference_n <= 1'b0;
        wait_counts(RELEASE - 2 * PLATE_BREAK);
        vrst = VRST_REST - 64 * LSB;
        wait_counts(PRESET - 1);
        window(RESET_WINDOW);

        for (int index = 0; index < COLUMNS; index++)
            if (first + index < inputs.size())
                pixel[index] = PIXEL_REST - inputs[first + index];
        wait_counts(TRANSFER - 1);
        phase <= 1'b1;
        window(SIGNAL_WINDOW);

        wait_counts(READOUT);
        for (int index = 0; index < COLUMNS; index++)
            if (first + index < inputs.size())
                $fdisplay(file, "%.9f %0d %0d %.4f %.4f", inputs[first + index], result[index], over_range[index],
                          edge_code(index), reset_edge_counts(index));
    endtask

    initial begin
        int    code;
        int    file;
        real   level;
        string path;

        if (!$value$plusargs("trim=%d", code))
            $fatal(1, "no +trim");
        trim  = code[5:0];
        quiet = $test$plusargs("quiet");
        odd   = $test$plusargs("odd");
        if (!$value$plusargs("inputs=%s", path))
            path = "inputs.txt";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", path);
        while ($fscanf(file, "%f", level) == 1)
            inputs.push_back(level);
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "%s holds no inputs", path);

        reset_n           = 1'b0;
        count_enable      = 1'b0;
        count_load        = 1'b0;
        ramp_reset        = 1'b1;
        az                = 1'b1;
        plate_supply_n    = 1'b1;
        plate_reference_n = 1'b0;
        clear_n           = 1'b0;
        phase             = 1'b0;
        vrst              = VRST_REST;
        #20 reset_n = 1'b1;
        @(posedge clock);

        file = $fopen("codes.txt", "w");
        for (int first = 0; first < inputs.size(); first += COLUMNS)
            row(first, file);
        $fclose(file);
        $finish;
    end

endmodule
