// Temtrim logic for ngspice d_cosim

`timescale 1ns / 1ps

module temtrim_cosim #(
    parameter int TARGET_COUNT = 80
) (
    input  logic [15:0] din,
    output logic [20:0] dout
);

    // din:  code_in[11:0], latch, osc, rst_n, clk (bit 15 down to 0)
    // dout: code[11:0], done, osc_run, osc_en, trim[5:0] (bit 20 down to 0)
    temtrim_logic #(.TARGET_COUNT(TARGET_COUNT)) logic_core (
        .clk(din[0]), .rst_n(din[1]), .osc(din[2]), .latch(din[3]), .code_in(din[15:4]),
        .trim(dout[5:0]), .osc_en(dout[6]), .osc_run(dout[7]), .done(dout[8]), .code(dout[20:9])
    );

endmodule
