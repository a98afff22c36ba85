// CML D latch: Q follows D while CLK is high and holds while CLK is low.
`timescale 1ns/1ps
module cml_dlatch_r (D, D_b, CLK, CLK_b, Q, Q_b, VBN, VBP, STBY);
    input D;
    input D_b;
    input CLK;
    input CLK_b;
    output Q;
    output Q_b;
    inout VBN;
    inout VBP;
    input STBY;

    reg state;

    always @(CLK or D)
        if (CLK)
            state <= D;

    assign Q = state;
    assign Q_b = ~state;
endmodule
