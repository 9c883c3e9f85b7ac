//-----------------------------------------------------------------------------
// dldc4_1.v: function of the series CSI pair
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dldc4_1 (
    input  A,
    input  S0,
    input  S1,
    input  S2,
    input  S3,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VPWR,
`endif
    output X
);

    // code 15 turns every source off and leaves X undriven
    assign X = (S3 & S2 & S1 & S0) ? 1'bx : A;

endmodule
