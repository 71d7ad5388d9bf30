//------------------------------------------------------------------------------
// canary_dff_1.v   Functional model of the conventional canary flip-flop
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module canary_dff_1 (CLK, D, ERR_PRE, Q);
    input  CLK;
    input  D;
    output ERR_PRE;
    output Q;
    reg    Q;

    // prediction delays (ns)
    localparam real MASTER_DATA  = @MASTER_DATA@;
    localparam real MASTER_CLOCK = @MASTER_CLOCK@;
    localparam real SHADOW_DATA  = @SHADOW_DATA@;
    localparam real COMPARE      = @COMPARE@;

    reg    master_data;
    reg    shadow_data;
    reg    master_clock;
    reg    shadow_clock;
    reg    master_gate;
    reg    shadow_gate;
    reg    master;
    reg    shadow;
    reg    compare;

    // transport delays
    always @(D)   master_data  <= #(MASTER_DATA)  D;
    always @(D)   shadow_data  <= #(SHADOW_DATA)  D;
    always @(CLK) master_clock <= #(MASTER_CLOCK) CLK;
    always @(CLK) shadow_clock <= CLK;

    // The latch clocks take one more scheduling step than the data, so that
    // a D that reaches a latch at the instant it closes is still taken.
    always @(master_clock) master_gate <= master_clock;
    always @(shadow_clock) shadow_gate <= shadow_clock;

    // master and shadow latches, open while CLK is low
    always @(master_gate or master_data)
        if (!master_gate)
            master = master_data;

    always @(shadow_gate or shadow_data)
        if (!shadow_gate)
            shadow = shadow_data;

    // slave latch, open while CLK is high
    always @(CLK or master)
        if (CLK)
            Q = master;

    // comparator
    always @(master or shadow)
        compare <= #(COMPARE) master ^ shadow;

    assign ERR_PRE = compare;

@SPECIFY@
endmodule
