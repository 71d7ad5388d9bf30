//------------------------------------------------------------------------------
// errcol4_1.v   Functional model of the four-input error collector
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module errcol4_1 (A, B, C, D, X);
    input  A;
    input  B;
    input  C;
    input  D;
    output X;

    assign X = A | B | C | D;

@SPECIFY@
endmodule
