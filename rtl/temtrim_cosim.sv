// Temtrim logic for ngspice d_cosim

`timescale 1ns / 1ps

module temtrim_cosim #(
    parameter int TARGET_COUNT = 80
) (
    input  logic [6:0]  din,
    output logic [23:0] dout
);

    // din:  cal_start, sclk, sdi, latch, osc, rst_n, clk (bit 6 down to 0)
    // dout: chop, sdo, cal_fail, code[11:0], done, osc_run, osc_en, trim[5:0] (bit 23 down to 0)
    // The shift register's parallel word is a pin of temtrim_logic but not of this wrapper: with it,
    // the output vector was 35 bits wide, and the channel stalled at its start (doc/failures.rst).
    temtrim_logic #(.TARGET_COUNT(TARGET_COUNT)) logic_core (
        .clk(din[0]), .rst_n(din[1]), .osc(din[2]), .latch(din[3]), .sdi(din[4]), .sclk(din[5]),
        .cal_start(din[6]),
        .trim(dout[5:0]), .osc_en(dout[6]), .osc_run(dout[7]), .done(dout[8]), .code(dout[20:9]),
        .cal_fail(dout[21]), .sdo(dout[22]), .chop(dout[23]), .word()
    );

endmodule
