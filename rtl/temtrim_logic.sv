// Temtrim logic

`timescale 1ns / 1ps


module temtrim_logic #(
    parameter int TARGET_COUNT = 80
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        latch,
    input  logic [11:0] code_in,
    output logic [5:0]  trim,
    output logic        osc_en,
    output logic        osc_run,
    output logic        done,
    output logic [11:0] code
);

    temtrim_cal #(.TARGET_COUNT(TARGET_COUNT)) calibration (
        .clk, .rst_n, .osc, .trim, .osc_en, .osc_run, .done
    );

    temtrim_code_latch code_latch (.latch, .code_in, .code);

endmodule
