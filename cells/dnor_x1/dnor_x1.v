// dnor_x1 precharge gate

`timescale 1ns/1ps

module dnor_x1 (IN, PRE, DIS, OUT);
    input  IN;
    input  PRE;
    input  DIS;
    output OUT;

    reg out;

    // Precharge high while PRE is low, evaluate or discharge while PRE is high
    // While PRE is high and IN and DIS are low, OUT keeps its value by charge, as the cell does:
    // the precharged 1 in evaluation and the discharged 0 in the gap between DIS and PRE falling.
    always @*
        if (!PRE)
            out = 1'b1;
        else if (IN | DIS)
            out = 1'b0;

    assign OUT = out;
endmodule
