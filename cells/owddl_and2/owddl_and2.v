// owddl_and2 dual-rail AND

`timescale 1ns/1ps

module owddl_and2 (AT, AF, BT, BF, YT, YF);
    input  AT;
    input  AF;
    input  BT;
    input  BF;
    output YT;
    output YF;

    // Spacer (0,0) on both inputs gives (0,0) on the output
    assign YT = AT & BT;
    assign YF = AF | BF;
endmodule
