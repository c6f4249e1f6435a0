// Calibration search against an oscillator model

`timescale 1ns / 1ps

module cal_search_tb;

    parameter int TARGET_COUNT = 80;
    // oscillator rate in 1/ns at code 0, and its rise per code
    parameter real BASE_RATE = 0.0075;
    parameter real RATE_STEP = 0.0001;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_start = 1'b0;
    logic osc = 1'b0;
    logic [5:0] trim;
    logic osc_en, osc_run, chop, done;
    int cycles_to_done = 0;
    int counting = 0;

    temtrim_cal #(.TARGET_COUNT(TARGET_COUNT)) dut (
        .clk, .rst_n, .cal_start, .osc, .trim, .osc_en, .osc_run, .chop, .done
    );

    always #250 clk = ~clk;

    // ramp held discharged while osc_run is low
    always begin
        wait (osc_run);
        while (osc_run) begin
            #(1.0 / (BASE_RATE + RATE_STEP * trim));
            if (osc_run) begin
                osc = 1'b1;
                #1 osc = 1'b0;
            end
        end
    end

    always @(posedge clk) if (counting) cycles_to_done++;

    initial begin
        #2000 rst_n = 1'b1;
        counting = 1;
        wait (done);
        $display("final trim %0d cycles %0d osc_en %b", trim, cycles_to_done, osc_en);
        #1000 $finish;
    end

    initial begin
        #80000 $display("timeout");
        $finish;
    end

endmodule
