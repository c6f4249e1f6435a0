// Temtrim logic

`timescale 1ns / 1ps


module temtrim_logic #(
    parameter int TARGET_COUNT = 80
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        osc,
    input  logic        latch,
    input  logic        sclk,
    input  logic        sdi,
    output logic [5:0]  trim,
    output logic        osc_en,
    output logic        osc_run,
    output logic        chop,
    output logic        done,
    output logic        cal_fail,
    output logic [11:0] word,
    output logic        sdo,
    output logic [11:0] code
);

    temtrim_cal #(.TARGET_COUNT(TARGET_COUNT)) calibration (
        .clk, .rst_n, .cal_start, .osc, .trim, .osc_en, .osc_run, .chop, .done, .cal_fail
    );

    temtrim_serial serial (.sclk, .rst_n, .sdi, .word, .sdo);

    // the splitter code follows the shift register while latch is low and no search runs;
    // both are full scale in reset
    temtrim_code_latch code_latch (.rst_n, .latch, .done, .code_in(word), .code);

endmodule
