// nsddl_ph phase generator

`timescale 1ns/1ps

module nsddl_ph (CLK, RESET_B, PRE, DIS);
    input  CLK;
    input  RESET_B;
    output PRE;
    output DIS;

    reg q;

    // Toggle on each rising CLK edge, clear while RESET_B is low
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            q <= 1'b0;
        else
            q <= ~q;

    // Precharge while q = 0, evaluate in the high half and discharge in the low half of CLK while q = 1
    assign PRE = q;
    assign DIS = q & ~CLK;
endmodule
