//------------------------------------------------------------------------------
// errhold_lat_1.v   Functional model of the error hold latch
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module errhold_lat_1 (D, GATE, Q);
    input  D;
    input  GATE;
    output Q;
    reg    Q;

    always @(D or GATE)
        if (GATE)
            Q = D;

@SPECIFY@
endmodule
