// Bias generator for the CML cells: it has no logic, only ports.
`timescale 1ns/1ps
module cml_bias (IREF, VBN, VBP, STBY);
    input IREF;
    inout VBN;
    inout VBP;
    input STBY;
endmodule
