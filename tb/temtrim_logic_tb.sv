// Self-checking bench of the Temtrim logic around the channel model
//
// The oscillator follows the model's equations from the trim code (model/temtrim_model.py):
//   1 / I = r_fixed + sum over k of (1 - trim[k]) r_segment[k]  (segmented trim, in 1/uA),
//   the ramp's current osc_ratio I, each ramp C (Vref + Voff_s) / (osc_ratio I) in the chop state s
//   that the logic gives as the ramp starts, osc one delay after the trip, the next ramp dead - delay
//   after osc, with each case's parameters and the model's search written into corners.svh by
//   model/tb_corners.py. Cases: the search at every corner with equal offsets and with unequal ones in
//   both orders, reset in mid-calibration, a code shifted in during calibration, and the fail flag at
//   both ends of the trim and with a dead oscillator. Chop is checked against every window. Each
//   failed check prints a FAIL line; the last lines print the number of checks and of failures.

`timescale 1ns / 1ps

module temtrim_logic_tb;

    localparam int TARGET_COUNT = 80;
    localparam int BITS = 6;
    localparam real CLK_NS = 500.0;
    localparam real SCLK_NS = 100.0;
    localparam int CYCLES_TO_DONE = 115;
    localparam real WINDOW_NS = 16 * CLK_NS;
    localparam real SWITCH_NS = 8 * CLK_NS;
    localparam real PULSE_NS = 1.0;

    logic clk = 1'b0, rst_n, osc, latch, sclk, sdi;
    logic [5:0] trim;
    logic osc_en, osc_run, chop, done, cal_fail, sdo;
    logic [11:0] word, code;

    temtrim_logic #(.TARGET_COUNT(TARGET_COUNT)) dut (
        .clk, .rst_n, .osc, .latch, .sclk, .sdi,
        .trim, .osc_en, .osc_run, .chop, .done, .cal_fail, .word, .sdo, .code
    );

    always #(CLK_NS / 2) clk = ~clk;

    // corner parameters and the model's expectations
    string corner_name;
    real r_fixed, osc_ratio, dead_ns, delay_ns;
    real r_segment [BITS];
    real charge_fc [2];
    int expect_code;
    int expect_counts [BITS];
    `include "corners.svh"

    initial $timeformat(-9, 1, " ns", 10);

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s at %0t", corner_name, what, $realtime);
        end
    endtask

    // oscillator: 0 follows the model, 1 gives a fixed period, 2 is dead
    int mode = 0;
    real fixed_period_ns;

    function automatic real ramp_ns(input logic [5:0] code, input bit state);
        real resistance = r_fixed;
        if (mode != 0) return fixed_period_ns - dead_ns;
        for (int k = 0; k < BITS; k++)
            if (!code[k]) resistance += r_segment[k];
        return charge_fc[state] / (osc_ratio / resistance);
    endfunction

    // the ramp is held discharged while osc_run is low; in a window it charges in the state that chop
    // has as it starts, osc rises one comparator delay after the trip, and the ramp is discharged
    // until dead - delay after osc
    logic charging = 1'b0;
    always begin
        osc = 1'b0;
        wait (osc_run === 1'b1);
        while (osc_run === 1'b1) begin
            charging = 1'b1;
            #(ramp_ns(trim, chop === 1'b1));
            charging = 1'b0;
            #(delay_ns);
            if (osc_run !== 1'b1) break;
            if (mode != 2) begin
                osc = 1'b1;
                osc <= #(PULSE_NS) 1'b0;
            end
            #(dead_ns - delay_ns);
        end
    end

    always @(negedge osc_run) charging = 1'b0;

    // chop against each window: low at its start, one rise at the first osc edge from 8 clk cycles
    // on while the ramp is discharged, no change while it charges, and low again at the window's end
    real window_start, last_edge;
    int armed_edges, chop_rises;

    always @(posedge osc_run) if (rst_n === 1'b1) begin
        window_start = $realtime;
        armed_edges = 0;
        chop_rises = 0;
        check(chop === 1'b0, $sformatf("chop %b at the window's start", chop));
    end

    always @(posedge osc) if (osc_run === 1'b1) begin
        last_edge = $realtime;
        if ($realtime >= window_start + SWITCH_NS) armed_edges++;
    end

    always @(chop) if (rst_n === 1'b1) begin
        check(!charging, $sformatf("chop changed to %b while the ramp was charging", chop));
        if (chop === 1'b1) begin
            chop_rises++;
            check(osc_run === 1'b1 && armed_edges == 1 && $realtime - last_edge < dead_ns - delay_ns,
                  $sformatf("chop rose %.2f ns after osc edge %0d from 8 clk cycles on, not at the first",
                            $realtime - last_edge, armed_edges));
        end else begin
            check(chop === 1'b0 && osc_run !== 1'b1, $sformatf("chop went to %b in a window", chop));
        end
    end

    always @(negedge osc_run) if (rst_n === 1'b1) begin
        check(chop_rises == (armed_edges > 0 ? 1 : 0),
              $sformatf("chop rose %0d times in a window with %0d osc edges from 8 clk cycles on",
                        chop_rises, armed_edges));
        #(PULSE_NS) check(chop === 1'b0, "chop still high after the window");
    end

    // each window's count, read one clk edge after the window as the logic reads it
    int window_counts [$];
    int windows = 0;  // the queue's size, which a wait can follow
    always @(negedge osc_run) if (rst_n === 1'b1) begin
        @(negedge clk);
        window_counts.push_back(int'(dut.calibration.count));
        windows = window_counts.size();
    end

    task automatic reset_for(input real ns);
        rst_n = 1'b0;
        #(ns);
        @(negedge clk) rst_n = 1'b1;
    endtask

    // release reset, and return the clk cycles to done (or -1 after 200)
    task automatic run_to_done(output int cycles);
        cycles = -1;
        window_counts.delete();
        windows = 0;
        reset_for(2 * CLK_NS);
        for (int n = 1; n <= 200; n++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                cycles = n;
                break;
            end
        end
    endtask

    task automatic check_search(input int cycles);
        check(cycles == CYCLES_TO_DONE, $sformatf("done after %0d clk cycles, not %0d", cycles, CYCLES_TO_DONE));
        check(trim == 6'(expect_code), $sformatf("trim %0d, the model's search ends at %0d", trim, expect_code));
        check(window_counts.size() == BITS, $sformatf("%0d windows, not %0d", window_counts.size(), BITS));
        for (int i = 0; i < BITS && i < window_counts.size(); i++)
            check(window_counts[i] == expect_counts[i],
                  $sformatf("window %0d counted %0d, the model %0d", i + 1, window_counts[i], expect_counts[i]));
        check(cal_fail === 1'b0, "cal_fail raised on a good search");
        check(osc_en === 1'b0 && osc_run === 1'b0, "oscillator left enabled after done");
        check(chop === 1'b0, "chop high after done");
    endtask

    // shift a word in, most significant bit first, and return what sdo gave out on the same edges
    task automatic shift(input logic [11:0] value, output logic [11:0] out);
        for (int i = 11; i >= 0; i--) begin
            sdi = value[i];
            #(SCLK_NS / 2) sclk = 1'b1;
            out[i] = sdo;
            #(SCLK_NS / 2) sclk = 1'b0;
        end
        #(SCLK_NS / 2);
    endtask

    // a fixed count in every window, by a fixed period; the first edge comes half a nanosecond
    // short of one period in, so the last edge still falls half a period before the window's end
    task automatic fixed_count_case(input int count, input int expect_trim, input bit expect_fail);
        int cycles;
        corner_name = $sformatf("fixed count %0d", count);
        mode = 1;
        fixed_period_ns = WINDOW_NS / (count + 0.5);
        dead_ns = 1.0;
        delay_ns = 0.5;
        run_to_done(cycles);
        check(cycles == CYCLES_TO_DONE, $sformatf("done after %0d clk cycles", cycles));
        check(trim == 6'(expect_trim), $sformatf("trim %0d, not %0d", trim, expect_trim));
        check(window_counts.size() == BITS && window_counts[BITS - 1] == count,
              $sformatf("last window counted %0d", window_counts.size() ? window_counts[$] : -1));
        check(cal_fail === expect_fail, $sformatf("cal_fail %b, not %b", cal_fail, expect_fail));
        mode = 0;
    endtask

    initial begin
        int cycles;
        logic [11:0] out;
        rst_n = 1'b0; osc = 1'b0; latch = 1'b0; sclk = 1'b0; sdi = 1'b0;

        // the search at every corner
        for (int corner = 0; corner < CORNERS; corner++) begin
            corner_parameters(corner);
            run_to_done(cycles);
            check_search(cycles);
        end

        // reset in the third window, then a whole search
        corner_parameters(0);
        window_counts.delete();
        windows = 0;
        reset_for(2 * CLK_NS);
        wait (windows == 2);
        @(posedge osc_run);
        #3000 rst_n = 1'b0;
        #1;
        check(trim == 6'b100000 && osc_en === 1'b1 && osc_run === 1'b0 && chop === 1'b0 && done === 1'b0
              && cal_fail === 1'b0,
              "outputs not at their reset values in a reset during calibration");
        check(word == 12'hfff && code == 12'hfff, "code not at full scale in reset");
        run_to_done(cycles);
        check_search(cycles);

        // two words shifted in during calibration with the latch closed, then opened
        corner_parameters(1);
        fork
            run_to_done(cycles);
            begin
                wait (windows == 1);
                latch = 1'b1;
                shift(12'ha5c, out);
                check(out == 12'hfff, $sformatf("sdo gave %h on the first word, not the reset word fff", out));
                check(word == 12'ha5c, $sformatf("word %h after shifting a5c", word));
                check(code == 12'hfff, $sformatf("code %h moved while latch was high", code));
                shift(12'h3c1, out);
                check(out == 12'ha5c, $sformatf("sdo gave %h, not the first word a5c", out));
                latch = 1'b0;
                #10;
                check(code == 12'h3c1, $sformatf("code %h with latch low, not 3c1", code));
                latch = 1'b1;
                shift(12'h0f0, out);
                check(code == 12'h3c1, $sformatf("code %h did not hold while latch was high", code));
                latch = 1'b0;
            end
        join
        check_search(cycles);

        // the fail flag: ends of the trim 1 count off (good) and 3 counts off (failed)
        fixed_count_case(TARGET_COUNT - 1, 63, 1'b0);
        fixed_count_case(TARGET_COUNT - 3, 63, 1'b1);
        fixed_count_case(TARGET_COUNT + 1, 0, 1'b0);
        fixed_count_case(TARGET_COUNT + 3, 0, 1'b1);
        // a count at the target in mid-trim is good
        fixed_count_case(TARGET_COUNT, 63, 1'b0);

        // a dead oscillator: every bit kept, done raised with cal_fail
        corner_name = "dead oscillator";
        mode = 2;
        fixed_period_ns = 100.0;
        run_to_done(cycles);
        check(cycles == CYCLES_TO_DONE, $sformatf("done after %0d clk cycles", cycles));
        check(trim == 6'b111111, $sformatf("trim %0d, not 63", trim));
        check(cal_fail === 1'b1, "cal_fail low with a dead oscillator");
        mode = 0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #5_000_000 $display("FAIL timeout in %s with %0d checks", corner_name, checks);
        $display("failures = timeout");
        $finish;
    end

endmodule
