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
    localparam real MASTER_RISE  = @MASTER_RISE@;
    localparam real MASTER_FALL  = @MASTER_FALL@;
    localparam real MASTER_CLOCK = @MASTER_CLOCK@;
    localparam real SHADOW_RISE  = @SHADOW_RISE@;
    localparam real SHADOW_FALL  = @SHADOW_FALL@;
    localparam real COMPARE      = @COMPARE@;

    reg    master_rise;
    reg    master_fall;
    reg    shadow_rise;
    reg    shadow_fall;
    wire   master_data;
    wire   shadow_data;
    reg    master_clock;
    reg    shadow_clock;
    reg    master_gate;
    reg    shadow_gate;
    reg    master;
    reg    shadow;
    reg    compare;

    // transport delays, one copy of D per edge
    always @(D)   master_rise  <= #(MASTER_RISE)  D;
    always @(D)   master_fall  <= #(MASTER_FALL)  D;
    always @(D)   shadow_rise  <= #(SHADOW_RISE)  D;
    always @(D)   shadow_fall  <= #(SHADOW_FALL)  D;
    always @(CLK) master_clock <= #(MASTER_CLOCK) CLK;
    always @(CLK) shadow_clock <= CLK;

    // The AND of the two copies rises with the later copy and falls with the
    // earlier one, and the OR does the opposite, so a rising D arrives its
    // rise delay late and a falling D its fall delay late. A pulse shorter
    // than the difference of the two delays is dropped, because its trailing
    // edge would arrive before its leading one.
    assign master_data = MASTER_RISE >= MASTER_FALL ? master_rise & master_fall
                                                    : master_rise | master_fall;
    assign shadow_data = SHADOW_RISE >= SHADOW_FALL ? shadow_rise & shadow_fall
                                                    : shadow_rise | shadow_fall;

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
