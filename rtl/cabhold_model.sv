// cabhold real-number model

`timescale 1ns / 1ps

module cabhold_model (
    input  logic       clk,
    input  logic       samp_en,
    input  logic       selp,
    input  logic       seln,
    input  logic       buf_en,
    input  logic [4:0] trim,
    input  real        vinp,
    input  real        vinn,
    output real        holdp,
    output real        holdn,
    output real        vtest
);

    // Track while clk and samp_en are high
    // samp_en changes only while clk is low, so the product never glitches.
    logic track;
    assign track = clk & samp_en;

    real held_p = 0.6;
    real held_n = 0.6;

    always @(vinp or vinn or track) begin
        if (track) begin
            held_p = vinp;
            held_n = vinn;
        end
    end

    assign holdp = held_p;
    assign holdn = held_n;

    // Test path
    assign vtest = !buf_en ? 0.0 : selp ? held_p : seln ? held_n : 0.0;

endmodule
