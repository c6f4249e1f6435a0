// Splitter code latch

`timescale 1ns / 1ps


module temtrim_code_latch (
    input  logic        rst_n,
    input  logic        latch,
    input  logic        done,
    input  logic [11:0] code_in,
    output logic [11:0] code
);

    // full scale in reset, as the shift register; then follow code_in while latch is low
    // The code also holds while done is low, because a step of the splitter's load during a window
    // moves the oscillator's copy on the shared gate line, and with it the count. A word written
    // during a search is taken when done rises.
    always_latch
        if (!rst_n)              code = 12'hfff;
        else if (!latch && done) code = code_in;

endmodule
