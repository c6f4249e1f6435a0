// Splitter code latch

`timescale 1ns / 1ps


module temtrim_code_latch (
    input  logic        latch,
    input  logic [11:0] code_in,
    output logic [11:0] code
);

    // hold the code while latch is high
    always_latch
        if (!latch) code = code_in;

endmodule
