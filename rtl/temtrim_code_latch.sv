// Splitter code latch

`timescale 1ns / 1ps


module temtrim_code_latch (
    input  logic        rst_n,
    input  logic        latch,
    input  logic [11:0] code_in,
    output logic [11:0] code
);

    // full scale in reset, as the shift register; then follow code_in while latch is low,
    // and hold the code while latch is high
    always_latch
        if (!rst_n)      code = 12'hfff;
        else if (!latch) code = code_in;

endmodule
