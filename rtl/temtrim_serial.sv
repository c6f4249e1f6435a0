// Temtrim serial interface: 12-bit shift register for the splitter code

`timescale 1ns / 1ps


module temtrim_serial (
    input  logic        sclk,
    input  logic        rst_n,
    input  logic        sdi,
    output logic [11:0] word,
    output logic        sdo
);

    // shift the code in most significant bit first on the rising edge of sclk;
    // reset loads full scale, so the bias starts at the master's whole current
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) word <= 12'hfff;
        else        word <= {word[10:0], sdi};

    // sdo leaves on the falling edge, so the next part of a daisy chain, which shifts on the
    // same rising edge, holds for half an sclk period
    always_ff @(negedge sclk or negedge rst_n)
        if (!rst_n) sdo <= 1'b1;
        else        sdo <= word[11];

endmodule
