// andor4 dual-rail AND-OR block

module andor4 (
    at0, af0, bt0, bf0, ct0, cf0,
    at1, af1, bt1, bf1, ct1, cf1,
    at2, af2, bt2, bf2, ct2, cf2,
    at3, af3, bt3, bf3, ct3, cf3,
    yt0, yf0, yt1, yf1, yt2, yf2, yt3, yf3,
    CLK, RESET_B
);
    input  at0, af0, bt0, bf0, ct0, cf0;
    input  at1, af1, bt1, bf1, ct1, cf1;
    input  at2, af2, bt2, bf2, ct2, cf2;
    input  at3, af3, bt3, bf3, ct3, cf3;
    output yt0, yf0;
    output yt1, yf1;
    output yt2, yf2;
    output yt3, yf3;
    input  CLK, RESET_B;

    wire pre, dis;
    wire abt0, abf0, ot0, of0;
    wire abt1, abf1, ot1, of1;
    wire abt2, abf2, ot2, of2;
    wire abt3, abf3, ot3, of3;

    // Phase generator shared by every output stage
    nsddl_ph phases (.CLK(CLK), .RESET_B(RESET_B), .PRE(pre), .DIS(dis));

    // Bit 0
    owddl_and2 and0 (.AT(at0), .AF(af0), .BT(bt0), .BF(bf0), .YT(abt0), .YF(abf0));
    wddl_or2 or0 (.AT(abt0), .AF(abf0), .BT(ct0), .BF(cf0), .YT(ot0), .YF(of0));
    dnor_x1 nort0 (.IN(of0), .PRE(pre), .DIS(dis), .OUT(yt0));
    dnor_x1 norf0 (.IN(ot0), .PRE(pre), .DIS(dis), .OUT(yf0));

    // Bit 1
    owddl_and2 and1 (.AT(at1), .AF(af1), .BT(bt1), .BF(bf1), .YT(abt1), .YF(abf1));
    wddl_or2 or1 (.AT(abt1), .AF(abf1), .BT(ct1), .BF(cf1), .YT(ot1), .YF(of1));
    dnor_x1 nort1 (.IN(of1), .PRE(pre), .DIS(dis), .OUT(yt1));
    dnor_x1 norf1 (.IN(ot1), .PRE(pre), .DIS(dis), .OUT(yf1));

    // Bit 2
    owddl_and2 and2 (.AT(at2), .AF(af2), .BT(bt2), .BF(bf2), .YT(abt2), .YF(abf2));
    wddl_or2 or2 (.AT(abt2), .AF(abf2), .BT(ct2), .BF(cf2), .YT(ot2), .YF(of2));
    dnor_x1 nort2 (.IN(of2), .PRE(pre), .DIS(dis), .OUT(yt2));
    dnor_x1 norf2 (.IN(ot2), .PRE(pre), .DIS(dis), .OUT(yf2));

    // Bit 3
    owddl_and2 and3 (.AT(at3), .AF(af3), .BT(bt3), .BF(bf3), .YT(abt3), .YF(abf3));
    wddl_or2 or3 (.AT(abt3), .AF(abf3), .BT(ct3), .BF(cf3), .YT(ot3), .YF(of3));
    dnor_x1 nort3 (.IN(of3), .PRE(pre), .DIS(dis), .OUT(yt3));
    dnor_x1 norf3 (.IN(ot3), .PRE(pre), .DIS(dis), .OUT(yf3));
endmodule
