// ------------------------------------------------------------------------------------------------
// counter.v: conversion up/down counter and daisy-chain shifter
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module counter #(
    parameter integer PRESET = 640,  // code offset, P
    parameter integer WIDTH  = 16
) (
    input  wire             clock,
    input  wire             preset,
    input  wire             count,
    input  wire             decision,
    input  wire             load,
    input  wire             shift,
    input  wire             serial_in,
    output wire             serial_out,
    output reg  [WIDTH-1:0] value,
    output reg  [WIDTH-1:0] code
);

    // ============================================================================================
    // Up/down count
    // ============================================================================================
    // The sequencer raises count for the N synchronous periods and for every compensation period
    // up to and including the first low decision after a high one. Each adds its decision, +1 for
    // D high and -1 for D low, so the code is P + sum D_n + sum D*_n. The start phase and the
    // reset phase are never counted.
    always @(posedge clock) begin
        if (preset)
            value <= PRESET[WIDTH-1:0];
        else if (count)
            value <= decision ? value + 1'b1 : value - 1'b1;
    end

    // ============================================================================================
    // Shift register
    // ============================================================================================
    // Load takes the finished code, so the next conversion counts while this one shifts out.
    // Codes leave most significant bit first, and the counter nearest the reader leaves first.
    always @(posedge clock) begin
        if (load)
            code <= value;
        else if (shift)
            code <= {code[WIDTH-2:0], serial_in};
    end

    assign serial_out = code[WIDTH-1];

endmodule
