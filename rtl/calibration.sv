`timescale 1ns / 1ps

module calibration (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       window,
    input  logic       row_done,
    input  logic       bottom_edge,
    input  logic       top_edge,
    output logic       row_start,
    output logic       calibrate,
    output logic [5:0] trim,
    output logic       done
);

    localparam logic [5:0]  MID_CODE    = 6'd32;
    localparam logic [10:0] MISSING     = 11'd2047;
    localparam logic [12:0] TARGET      = 13'd4092;
    localparam logic [1:0]  LAST_OF_FOUR = 2'd3;

    typedef enum logic [2:0] {
        IDLE,
        ROW_START,
        ROW_WAIT,
        STEP,
        FINAL_CHECK,
        CHOOSE
    } state_t;

    typedef enum logic [1:0] {
        SEARCH,
        FINAL_CODE,
        NEXT_CODE
    } trial_t;

    state_t      state;
    trial_t      trial_kind;
    logic [5:0]  code;
    logic [5:0]  trial;
    logic [2:0]  bit_index;
    logic [1:0]  conversions;
    logic [12:0] sum;
    logic [12:0] sum_next;
    logic [12:0] slow_sum;
    logic [12:0] fast_sum;
    logic        slow_known;
    logic        fast_known;

    // reference edges
    logic        bottom_meta;
    logic        bottom_sync;
    logic        bottom_previous;
    logic        top_meta;
    logic        top_sync;
    logic        top_previous;
    logic [10:0] window_count;
    logic [10:0] bottom_time;
    logic [10:0] top_time;
    logic        bottom_seen;
    logic        top_seen;
    logic [10:0] conversion_count;

    // both edges pass the same two synchronizer stages, so the latency cancels in the difference
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            bottom_meta     <= 1'b0;
            bottom_sync     <= 1'b0;
            bottom_previous <= 1'b0;
            top_meta        <= 1'b0;
            top_sync        <= 1'b0;
            top_previous    <= 1'b0;
        end else begin
            bottom_meta     <= bottom_edge;
            bottom_sync     <= bottom_meta;
            bottom_previous <= bottom_sync;
            top_meta        <= top_edge;
            top_sync        <= top_meta;
            top_previous    <= top_sync;
        end
    end

    // edge times within the window
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            window_count <= '0;
            bottom_time  <= '0;
            top_time     <= '0;
            bottom_seen  <= 1'b0;
            top_seen     <= 1'b0;
        end else begin
            window_count <= window ? window_count + 11'd1 : '0;
            if (state == ROW_START) begin
                bottom_seen <= 1'b0;
                top_seen    <= 1'b0;
            end else if (window) begin
                if (bottom_sync && !bottom_previous && !bottom_seen) begin
                    bottom_time <= window_count;
                    bottom_seen <= 1'b1;
                end
                if (top_sync && !top_previous && !top_seen) begin
                    top_time <= window_count;
                    top_seen <= 1'b1;
                end
            end
        end
    end

    // a missing edge reads as the longest count, so the trial counts as too slow
    assign conversion_count = (bottom_seen && top_seen && top_time >= bottom_time) ? top_time - bottom_time : MISSING;
    assign sum_next         = sum + {2'b00, conversion_count};

    function automatic logic [12:0] distance(input logic [12:0] value);
        return value >= TARGET ? value - TARGET : TARGET - value;
    endfunction

    // binary search of the trim code, four conversions a trial
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            trial_kind  <= SEARCH;
            code        <= '0;
            trial       <= '0;
            bit_index   <= '0;
            conversions <= '0;
            sum         <= '0;
            slow_sum    <= '0;
            fast_sum    <= '0;
            slow_known  <= 1'b0;
            fast_known  <= 1'b0;
            row_start   <= 1'b0;
            calibrate   <= 1'b0;
            trim        <= MID_CODE;
            done        <= 1'b0;
        end else begin
            row_start <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        state       <= ROW_START;
                        trial_kind  <= SEARCH;
                        code        <= '0;
                        trial       <= 6'b100000;
                        bit_index   <= 3'd5;
                        conversions <= '0;
                        sum         <= '0;
                        slow_known  <= 1'b0;
                        fast_known  <= 1'b0;
                        calibrate   <= 1'b1;
                        done        <= 1'b0;
                    end
                end

                ROW_START: begin
                    trim      <= trial;
                    row_start <= 1'b1;
                    state     <= ROW_WAIT;
                end

                ROW_WAIT: begin
                    if (row_done) begin
                        sum         <= sum_next;
                        conversions <= conversions + 2'd1;
                        if (conversions != LAST_OF_FOUR)
                            state <= ROW_START;
                        else if (trial_kind == SEARCH)
                            state <= STEP;
                        else begin
                            if (trial_kind == FINAL_CODE) begin
                                slow_sum   <= sum_next;
                                slow_known <= 1'b1;
                            end else begin
                                fast_sum   <= sum_next;
                                fast_known <= 1'b1;
                            end
                            state <= CHOOSE;
                        end
                    end
                end

                // keep the bit while the ramp is too slow or exact
                STEP: begin
                    if (sum >= TARGET) begin
                        code       <= trial;
                        slow_sum   <= sum;
                        slow_known <= 1'b1;
                    end else if (bit_index == 3'd0) begin
                        fast_sum   <= sum;
                        fast_known <= 1'b1;
                    end
                    sum         <= '0;
                    conversions <= '0;
                    if (bit_index == 3'd0) begin
                        state <= FINAL_CHECK;
                    end else begin
                        trial     <= (sum >= TARGET ? trial : code) | (6'b000001 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        state     <= ROW_START;
                    end
                end

                // the seventh comparison needs the sums of the final code and the next one up; at most one
                // of them is still unknown here (the final code only when nothing was kept, so it is 0)
                FINAL_CHECK: begin
                    if (!slow_known) begin
                        trial      <= code;
                        trial_kind <= FINAL_CODE;
                        state      <= ROW_START;
                    end else if (!fast_known && code != 6'd63) begin
                        trial      <= code + 6'd1;
                        trial_kind <= NEXT_CODE;
                        state      <= ROW_START;
                    end else begin
                        state <= CHOOSE;
                    end
                end

                // keep the nearer of the final code and the next code up; a tie keeps the final code
                CHOOSE: begin
                    if (fast_known && distance(fast_sum) < distance(slow_sum)) begin
                        code <= code + 6'd1;
                        trim <= code + 6'd1;
                    end else begin
                        trim <= code;
                    end
                    calibrate <= 1'b0;
                    done      <= 1'b1;
                    state     <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
