// Self-checking bench of the Temtrim logic around the channel model
//
// The oscillator follows the model's equations from the trim code (model/temtrim_model.py):
//   1 / I = r_fixed + sum over k of (1 - trim[k]) r_segment[k]  (segmented trim, in 1/uA),
//   the ramp's current osc_ratio I, each ramp C (Vref + Voff_s) / (osc_ratio I) in the chop state s
//   that the logic gives as the ramp starts, osc one delay after the trip, the next ramp dead - delay
//   after osc, with each case's parameters and the model's search written into corners.svh by
//   model/tb_corners.py. Other cases give each code its own count. Chop is checked against every
//   window, and the code against every change. Each failed check prints a FAIL line; the last lines
//   print the number of checks and of failures.

`timescale 1ns / 1ps

module temtrim_logic_tb;

    localparam int TARGET_COUNT = 80;
    localparam int BITS = 6;
    localparam real CLK_NS = 500.0;
    localparam real SCLK_NS = 100.0;
    localparam int CYCLES_TO_DONE = 115;
    // one more window at 000000: 2 settle cycles, 16 of window and 1 to decide
    localparam int CYCLES_TO_DONE_AT_BOTTOM = CYCLES_TO_DONE + 19;
    // from a cal_start rise at a falling clk edge: 2 synchroniser edges, 1 to start, 6 to the first window
    localparam int RECAL_CYCLES_TO_ENABLE = 3;
    localparam int RECAL_CYCLES_TO_WINDOW = 9;
    localparam int RECAL_CYCLES_TO_DONE = 121;
    localparam real WINDOW_NS = 16 * CLK_NS;
    localparam real SWITCH_NS = 8 * CLK_NS;
    localparam real PULSE_NS = 1.0;

    logic clk = 1'b0, rst_n, cal_start = 1'b0, osc, latch, sclk, sdi;
    logic [5:0] trim;
    logic osc_en, osc_run, chop, done, cal_fail, sdo;
    logic [11:0] word, code;

    temtrim_logic #(.TARGET_COUNT(TARGET_COUNT)) dut (
        .clk, .rst_n, .cal_start, .osc, .latch, .sclk, .sdi,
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

    // oscillator: 0 follows the model, 1 gives each code the count in code_counts, 2 is dead
    // In mode 1 the first edge comes half a nanosecond short of one period in, so the last edge
    // still falls half a period before the window's end.
    int mode = 0;
    int code_counts [64];
    real fixed_period_ns;

    function automatic real ramp_ns(input logic [5:0] code, input bit state);
        real resistance = r_fixed;
        if (mode == 1) return WINDOW_NS / (code_counts[code] + 0.5) - dead_ns;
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

    // each window's trim and count, the count read one clk edge after the window as the logic reads it
    int window_counts [$];
    logic [5:0] window_trims [$];
    int windows = 0;  // the queue's size, which a wait can follow
    always @(negedge osc_run) if (rst_n === 1'b1) begin
        window_trims.push_back(trim);
        @(negedge clk);
        window_counts.push_back(int'(dut.calibration.count));
        windows = window_counts.size();
    end

    // the code moves only in reset, or with done high and latch low
    always @(code) if (rst_n === 1'b1)
        check(done === 1'b1 && latch === 1'b0,
              $sformatf("code moved to %h with done %b and latch %b", code, done, latch));

    task automatic clear_windows();
        window_counts.delete();
        window_trims.delete();
        windows = 0;
    endtask

    task automatic reset_for(input real ns);
        rst_n = 1'b0;
        #(ns);
        @(negedge clk) rst_n = 1'b1;
    endtask

    // release reset, and return the clk cycles to done (or -1 after 200)
    task automatic run_to_done(output int cycles);
        cycles = -1;
        clear_windows();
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

    // pulse cal_start for 4 clk cycles from a falling clk edge, and return the clk cycles to done
    // (or -1 after 300); osc_en must rise and done fall together, and osc_run follow 3 us later
    task automatic recalibrate(output int cycles);
        int enabled = -1;
        int started = -1;
        cycles = -1;
        clear_windows();
        @(negedge clk) cal_start = 1'b1;
        for (int n = 1; n <= 300; n++) begin
            @(posedge clk);
            #1;
            if (n == 4) cal_start = 1'b0;
            if (enabled < 0 && osc_en === 1'b1) begin
                enabled = n;
                check(done === 1'b0 && cal_fail === 1'b0 && trim == 6'b100000 && osc_run === 1'b0,
                      $sformatf("recalibration began with done %b, cal_fail %b, trim %b, osc_run %b",
                                done, cal_fail, trim, osc_run));
            end
            if (started < 0 && osc_run === 1'b1) started = n;
            if (enabled >= 0 && done === 1'b1) begin
                cycles = n;
                break;
            end
        end
        check(enabled == RECAL_CYCLES_TO_ENABLE,
              $sformatf("osc_en rose %0d clk cycles after cal_start, not %0d", enabled, RECAL_CYCLES_TO_ENABLE));
        check(started == RECAL_CYCLES_TO_WINDOW,
              $sformatf("the first window began %0d clk cycles after cal_start, not %0d", started,
                        RECAL_CYCLES_TO_WINDOW));
    endtask

    task automatic check_search(input int cycles, input int expect_cycles);
        check(cycles == expect_cycles, $sformatf("done after %0d clk cycles, not %0d", cycles, expect_cycles));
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

    // a search on the counts in code_counts; one that ends at 000000 with a count of the target + 3
    // or + 4 at 000001 runs one more window there, and then the last window must be at 000000
    task automatic code_count_case(input string name, input int expect_trim, input bit expect_fail);
        int cycles;
        bit bottom = expect_trim == 0 && code_counts[1] > TARGET_COUNT + 2 && code_counts[1] < TARGET_COUNT + 5;
        int expect_windows = bottom ? BITS + 1 : BITS;
        corner_name = name;
        mode = 1;
        dead_ns = 1.0;
        delay_ns = 0.5;
        run_to_done(cycles);
        check(cycles == (bottom ? CYCLES_TO_DONE_AT_BOTTOM : CYCLES_TO_DONE),
              $sformatf("done after %0d clk cycles", cycles));
        check(trim == 6'(expect_trim), $sformatf("trim %0d, not %0d", trim, expect_trim));
        check(window_counts.size() == expect_windows,
              $sformatf("%0d windows, not %0d", window_counts.size(), expect_windows));
        for (int i = 0; i < window_counts.size(); i++)
            check(window_counts[i] == code_counts[window_trims[i]],
                  $sformatf("window %0d at %b counted %0d, not %0d", i + 1, window_trims[i], window_counts[i],
                            code_counts[window_trims[i]]));
        check(window_trims.size() > 0 && window_trims[$] == 6'(bottom || expect_trim != 0 ? expect_trim : 1),
              $sformatf("last window at %b", window_trims.size() ? window_trims[$] : 6'bx));
        check(cal_fail === expect_fail, $sformatf("cal_fail %b, not %b", cal_fail, expect_fail));
        mode = 0;
    endtask

    // the same count at every code
    task automatic fixed_count_case(input int count, input int expect_trim, input bit expect_fail);
        foreach (code_counts[i]) code_counts[i] = count;
        code_count_case($sformatf("fixed count %0d", count), expect_trim, expect_fail);
    endtask

    // one count at the end of the trim and another at every other code
    task automatic end_step_case(input int end_code, input int count, input int end_count, input bit expect_fail);
        foreach (code_counts[i]) code_counts[i] = count;
        code_counts[end_code] = end_count;
        code_count_case($sformatf("count %0d, %0d at %b", count, end_count, 6'(end_code)), end_code, expect_fail);
    endtask

    initial begin
        int cycles;
        int held_windows;
        logic [11:0] out;
        logic [35:0] outputs;
        rst_n = 1'b0; osc = 1'b0; latch = 1'b0; sclk = 1'b0; sdi = 1'b0;

        // the search at every corner
        for (int corner = 0; corner < CORNERS; corner++) begin
            corner_parameters(corner);
            run_to_done(cycles);
            check_search(cycles, CYCLES_TO_DONE);
        end

        // reset in the third window, then a whole search
        corner_parameters(0);
        clear_windows();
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
        check_search(cycles, CYCLES_TO_DONE);

        // two words shifted in during calibration with the latch closed, then opened; the code
        // waits for done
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
                check(code == 12'hfff, $sformatf("code %h with latch low during calibration, not fff", code));
            end
            begin
                @(posedge done);
                #1 check(code == 12'h3c1, $sformatf("code %h as done rose, not 3c1", code));
            end
        join
        check_search(cycles, CYCLES_TO_DONE);
        latch = 1'b1;
        shift(12'h0f0, out);
        check(code == 12'h3c1, $sformatf("code %h did not hold while latch was high", code));
        latch = 1'b0;
        #10;
        check(code == 12'h0f0, $sformatf("code %h with latch low after done, not 0f0", code));

        // a code written and latched, then a recalibration at another corner that keeps it
        latch = 1'b1;
        shift(12'h5a3, out);
        latch = 1'b0;
        #10;
        check(code == 12'h5a3, $sformatf("code %h after writing 5a3 with latch low", code));
        latch = 1'b1;
        corner_parameters(2);
        recalibrate(cycles);
        check_search(cycles, RECAL_CYCLES_TO_DONE);
        check(word == 12'h5a3 && code == 12'h5a3,
              $sformatf("word %h and code %h after a recalibration, not 5a3", word, code));

        // a word shifted in during a recalibration, latch low: the code takes it as done rises
        latch = 1'b0;
        corner_parameters(3);
        fork
            recalibrate(cycles);
            begin
                wait (windows == 2);
                shift(12'hc36, out);
                check(word == 12'hc36 && code == 12'h5a3,
                      $sformatf("word %h and code %h during a recalibration, not c36 and 5a3", word, code));
            end
            begin
                @(posedge done);
                #1 check(code == 12'hc36, $sformatf("code %h as done rose, not c36", code));
            end
        join
        check_search(cycles, RECAL_CYCLES_TO_DONE);

        // cal_start edges during a recalibration, in its wake-up and in its third window, are ignored
        corner_parameters(4);
        fork
            recalibrate(cycles);
            begin
                repeat (6) @(negedge clk);
                cal_start = 1'b1;
                @(negedge clk) cal_start = 1'b0;
                wait (windows == 2);
                @(posedge osc_run);
                @(negedge clk) cal_start = 1'b1;
                repeat (3) @(negedge clk);
                cal_start = 1'b0;
            end
        join
        check_search(cycles, RECAL_CYCLES_TO_DONE);
        held_windows = windows;
        repeat (40) @(negedge clk);
        check(done === 1'b1 && osc_en === 1'b0 && windows == held_windows,
              "a cal_start edge during a recalibration started another search");

        // cal_start held high through reset: one search, no unknown output, and a later edge starts
        // another
        cal_start = 1'b1;
        corner_parameters(5);
        run_to_done(cycles);
        check_search(cycles, CYCLES_TO_DONE);
        held_windows = windows;
        repeat (40) @(negedge clk);
        outputs = {trim, osc_en, osc_run, chop, done, cal_fail, word, sdo, code};
        check(!$isunknown(outputs), $sformatf("outputs %b with cal_start held high through reset", outputs));
        check(done === 1'b1 && osc_en === 1'b0 && windows == held_windows,
              "cal_start held high through reset started a second search");
        cal_start = 1'b0;
        repeat (4) @(negedge clk);
        corner_parameters(6);
        recalibrate(cycles);
        check_search(cycles, RECAL_CYCLES_TO_DONE);

        // the fail flag: ends of the trim 1 count off (good) and 3 counts off (failed)
        fixed_count_case(TARGET_COUNT - 1, 63, 1'b0);
        fixed_count_case(TARGET_COUNT - 3, 63, 1'b1);
        fixed_count_case(TARGET_COUNT + 1, 0, 1'b0);
        fixed_count_case(TARGET_COUNT + 3, 0, 1'b1);
        // a count at the target in mid-trim is good
        fixed_count_case(TARGET_COUNT, 63, 1'b0);

        // the fail flag on the final code's own count at 000000, a trim step moving the count by
        // less than 2: decided from 000001 at the target + 2 (good) and + 5 (failed), and from one
        // more window at 000000 after the target + 3 or + 4 there
        end_step_case(0, TARGET_COUNT + 2, TARGET_COUNT + 1, 1'b0);
        end_step_case(0, TARGET_COUNT + 5, TARGET_COUNT + 4, 1'b1);
        end_step_case(0, TARGET_COUNT + 3, TARGET_COUNT + 3, 1'b1);
        end_step_case(0, TARGET_COUNT + 4, TARGET_COUNT + 2, 1'b0);
        end_step_case(0, TARGET_COUNT + 3, TARGET_COUNT + 1, 1'b0);
        end_step_case(0, TARGET_COUNT + 4, TARGET_COUNT + 3, 1'b1);
        // at 111111 the last window is the final code's own: within 2 at 111110 and not at the
        // end (failed), and the reverse (good)
        end_step_case(63, TARGET_COUNT - 1, TARGET_COUNT - 3, 1'b1);
        end_step_case(63, TARGET_COUNT - 3, TARGET_COUNT - 1, 1'b0);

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
        #10_000_000 $display("FAIL timeout in %s with %0d checks", corner_name, checks);
        $display("failures = timeout");
        $finish;
    end

endmodule
