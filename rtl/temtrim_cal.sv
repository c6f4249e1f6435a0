// Temtrim start-up calibration

`timescale 1ns / 1ps


module temtrim_cal #(
    parameter int TARGET_COUNT = 80,
    parameter int COUNT_BITS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       osc,
    output logic [5:0] trim,
    output logic       osc_en,
    output logic       osc_run,
    output logic       chop,
    output logic       done,
    output logic       cal_fail
);

    localparam int WINDOW_CYCLES = 16;
    localparam int SETTLE_CYCLES = 2;
    localparam int CHOP_CYCLES = 8;
    localparam int WAKE_CYCLES = 5;

    typedef enum logic [2:0] {START, WINDOW, DECIDE, SETTLE, FINISHED, WAKE} state_t;

    logic [1:0] reset_sync;
    logic       run_n;
    logic [2:0] start_sync;
    logic       start_rise;
    state_t     state;
    logic [4:0] cycles;
    logic [2:0] bit_index;
    logic       count_clear;
    logic [COUNT_BITS-1:0] gray;
    logic [COUNT_BITS-1:0] gray_next;
    logic [COUNT_BITS-1:0] count;
    logic [5:0] trim_decided;
    logic [COUNT_BITS-1:0] distance;
    logic       dead_window;
    logic       count_lost;
    logic       armed;
    logic       bottom_check;

    // release reset synchronously to clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    assign run_n = ~reset_sync[1];

    // synchronise cal_start to clk and find its rising edge
    // The stages reset high, so a cal_start held high through reset starts nothing.
    always_ff @(posedge clk or posedge run_n)
        if (run_n) start_sync <= 3'b111;
        else       start_sync <= {start_sync[1:0], cal_start};
    assign start_rise = start_sync[1] && !start_sync[2];

    // convert Gray to binary
    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] value);
        logic [COUNT_BITS-1:0] result;
        for (int i = 0; i < COUNT_BITS; i++)
            result[i] = ^(value >> i);
        return result;
    endfunction

    // count osc edges in Gray code
    // A runt osc pulse at the end of a window can then move the count by one at most,
    // because only one flip-flop has a new value at each step.
    always_comb begin
        logic [COUNT_BITS-1:0] binary;
        binary = gray_to_binary(gray) + 1'b1;
        gray_next = binary ^ (binary >> 1);
    end

    always_ff @(posedge osc or posedge count_clear)
        if (count_clear) gray <= '0;
        else             gray <= gray_next;

    assign count = gray_to_binary(gray);

    // swap the comparator's inputs at the first osc edge after 8 clk cycles of the window
    // armed crosses from the clk domain without a synchroniser, because chop must change at the osc
    // edge itself, while the ramp is discharged. An osc edge close to the clk edge that raises armed
    // may or may not take it. Either is fine, because armed stays high to the window's end and the
    // next edge takes it. osc_run low clears chop, so every window starts in state 0.
    always_ff @(posedge osc or negedge osc_run)
        if (!osc_run)   chop <= 1'b0;
        else if (armed) chop <= 1'b1;

    // the trim as this window's decision leaves it
    always_comb begin
        trim_decided = trim;
        // more edges than the target means too much current
        if (count > COUNT_BITS'(TARGET_COUNT)) trim_decided[bit_index] = 1'b0;
    end

    // how far this window's count is from the target
    assign distance = (count > COUNT_BITS'(TARGET_COUNT)) ? count - COUNT_BITS'(TARGET_COUNT)
                                                          : COUNT_BITS'(TARGET_COUNT) - count;

    // the search can't have worked: an oscillator that gave no edge in this window, or a last
    // window at an end of the trim more than 2 counts from the target
    assign count_lost = (trim_decided == 6'b111111 || trim_decided == 6'b000000) && distance > 2;

    // sequence the search
    always_ff @(posedge clk or posedge run_n)
        if (run_n) begin
            state        <= START;
            cycles       <= '0;
            bit_index    <= 3'd5;
            trim         <= 6'b100000;
            osc_en       <= 1'b1;
            osc_run      <= 1'b0;
            done         <= 1'b0;
            cal_fail     <= 1'b0;
            dead_window  <= 1'b0;
            count_clear  <= 1'b1;
            armed        <= 1'b0;
            bottom_check <= 1'b0;
        end else begin
            case (state)
                // osc_en high for WAKE_CYCLES and START before a recalibration's first window, 3 us in
                // all, as the channel testbench gives the first search after power-on
                WAKE: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 5'(WAKE_CYCLES - 1)) begin
                        cycles <= '0;
                        state  <= START;
                    end
                end
                START: begin
                    osc_run     <= 1'b1;
                    count_clear <= 1'b0;
                    state       <= WINDOW;
                end
                WINDOW: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 5'(CHOP_CYCLES - 1)) armed <= 1'b1;
                    if (cycles == 5'(WINDOW_CYCLES - 1)) begin
                        osc_run <= 1'b0;
                        armed   <= 1'b0;
                        cycles  <= '0;
                        state   <= DECIDE;
                    end
                end
                DECIDE: begin
                    trim[bit_index] <= trim_decided[bit_index];
                    count_clear <= 1'b1;
                    if (count == '0) dead_window <= 1'b1;
                    // A search that ends at 000000 made its last window at 000001. A trim step of
                    // at most 2 % moves the count by less than 2, so a count there of at most the
                    // target + 2 leaves 000000 within 2 of the target, and one of the target + 5 or
                    // more leaves it over. Only a count in between runs one more window at 000000,
                    // and cal_fail is judged on that window's count.
                    if (bit_index == 3'd0 && trim_decided == 6'b000000 && !bottom_check
                        && count > COUNT_BITS'(TARGET_COUNT + 2) && count < COUNT_BITS'(TARGET_COUNT + 5)) begin
                        bottom_check <= 1'b1;
                        state        <= SETTLE;
                    end else if (bit_index == 3'd0) begin
                        osc_en   <= 1'b0;
                        done     <= 1'b1;
                        // raised with done, and held until the next search starts
                        cal_fail <= dead_window || count == '0 || count_lost;
                        state  <= FINISHED;
                    end else begin
                        trim[bit_index - 1'b1] <= 1'b1;
                        bit_index <= bit_index - 1'b1;
                        state     <= SETTLE;
                    end
                end
                SETTLE: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 5'(SETTLE_CYCLES - 1)) begin
                        osc_run     <= 1'b1;
                        count_clear <= 1'b0;
                        cycles      <= '0;
                        state       <= WINDOW;
                    end
                end
                // recalibrate from the reset trim on a cal_start edge
                // An edge during a search is ignored, so done always ends a whole search. The shift
                // register and the code latch are not touched.
                FINISHED: begin
                    if (start_rise) begin
                        trim         <= 6'b100000;
                        bit_index    <= 3'd5;
                        osc_en       <= 1'b1;
                        done         <= 1'b0;
                        cal_fail     <= 1'b0;
                        dead_window  <= 1'b0;
                        bottom_check <= 1'b0;
                        cycles       <= '0;
                        state        <= WAKE;
                    end
                end
                default: ;
            endcase
        end

endmodule
