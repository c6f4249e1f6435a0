// Reset test of the Temtrim logic in Icarus
//
// Every input is driven from time 0 with rst_n low; latch and cal_start are low, or high with
// +latch_high and +cal_start_high. Every output bit is sampled in reset, after reset release, in
// mid-calibration and after done; the last line prints how many samples of output bits were unknown.

`timescale 1ns / 1ps

module temtrim_reset_tb;

    localparam real CLK_NS = 500.0;

    logic clk, rst_n, cal_start, osc, latch, sclk, sdi;
    logic [5:0] trim;
    logic osc_en, osc_run, chop, done, cal_fail, sdo;
    logic [11:0] word, code;

    temtrim_logic dut (
        .clk, .rst_n, .cal_start, .osc, .latch, .sclk, .sdi,
        .trim, .osc_en, .osc_run, .chop, .done, .cal_fail, .word, .sdo, .code
    );

    int unknown = 0;
    int samples = 0;

    task automatic sample(input string when);
        logic [35:0] outputs;
        outputs = {trim, osc_en, osc_run, chop, done, cal_fail, sdo, word, code};
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) unknown++;
        if ($isunknown(outputs)) $display("unknown output %b %s", outputs, when);
    endtask

    // a free-running oscillator at about 100 ns while osc_run is high
    always begin
        wait (osc_run === 1'b1);
        #97 osc = 1'b1;
        #3 osc = 1'b0;
    end

    always #(CLK_NS / 2) clk = ~clk;

    initial begin
        clk = 1'b0; rst_n = 1'b0; osc = 1'b0; sclk = 1'b0; sdi = 1'b0;
        latch = $test$plusargs("latch_high") ? 1'b1 : 1'b0;
        cal_start = $test$plusargs("cal_start_high") ? 1'b1 : 1'b0;
        #1 sample("at once in reset");
        #(3 * CLK_NS) sample("after three clk cycles in reset");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        sample("three cycles after reset release");
        repeat (40) @(negedge clk);
        sample("in mid-calibration");
        wait (done === 1'b1);
        @(negedge clk) sample("after done");
        $display("samples = %0d", samples);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

    initial begin
        #200_000 $display("reset test: done did not rise");
        $finish;
    end

endmodule
