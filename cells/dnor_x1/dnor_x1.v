// dnor_x1 precharge gate

`timescale 1ns/1ps

module dnor_x1 (IN, PRE, DIS, OUT);
    input  IN;
    input  PRE;
    input  DIS;
    output OUT;

    // Precharge high while PRE is low, evaluate or discharge while PRE is high
    assign OUT = ~(PRE & (IN | DIS));
endmodule
