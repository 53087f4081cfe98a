// nsddl_dff NSDDL flip-flop

`timescale 1ns/1ps

module nsddl_dff (DT, DF, PRE, DIS, QT, QF);
    input  DT;
    input  DF;
    input  PRE;
    input  DIS;
    output QT;
    output QF;

    reg at, af;
    reg bt, bf;
    reg ct, cf;
    reg dl;
    reg qt, qf;

    // Stage A: set by the first rail to fall in evaluation, cleared in precharge
    always @*
        if (!PRE)
            at = 1'b0;
        else if (DT & ~DF)
            at = 1'b1;

    always @*
        if (!PRE)
            af = 1'b0;
        else if (DF & ~DT)
            af = 1'b1;

    // Discharge latch dl: set by DIS, cleared only when PRE falls
    always @*
        if (!PRE)
            dl = 1'b0;
        else if (DIS)
            dl = 1'b1;

    // Stage B: copies A in discharge, cleared in an evaluation but not in the gap before precharge
    always @*
        if (PRE & ~dl)
            bt = 1'b0;
        else if (DIS & at)
            bt = 1'b1;

    always @*
        if (PRE & ~dl)
            bf = 1'b0;
        else if (DIS & af)
            bf = 1'b1;

    // Stage C: copies B in precharge and holds it through the next evaluation
    always @*
        if (dl)
            ct = 1'b0;
        else if (bt)
            ct = 1'b1;

    always @*
        if (dl)
            cf = 1'b0;
        else if (bf)
            cf = 1'b1;

    // Output DNORs: precharged while PRE is low, discharged by C or DIS
    // Between DIS falling and PRE falling the outputs keep their 0 by charge, as the cell does.
    always @*
        if (!PRE)
            qt = 1'b1;
        else if (cf | DIS)
            qt = 1'b0;

    always @*
        if (!PRE)
            qf = 1'b1;
        else if (ct | DIS)
            qf = 1'b0;

    assign QT = qt;
    assign QF = qf;
endmodule
