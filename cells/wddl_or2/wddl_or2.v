// wddl_or2 dual-rail OR

`timescale 1ns/1ps

module wddl_or2 (AT, AF, BT, BF, YT, YF);
    input  AT;
    input  AF;
    input  BT;
    input  BF;
    output YT;
    output YF;

    // Spacer (0,0) on both inputs gives (0,0) on the output
    assign YT = AT | BT;
    assign YF = AF & BF;
endmodule
