// Path delays of the generated models

`timescale 1ns/1ps

module delay_tb;
    reg  in_data;
    reg  pre;
    reg  dis;
    wire out;
    reg  clk;
    reg  reset_b;
    wire phase_pre;
    wire phase_dis;
    realtime start;

    dnor_x1 gate (.IN(in_data), .PRE(pre), .DIS(dis), .OUT(out));
    nsddl_ph phases (.CLK(clk), .RESET_B(reset_b), .PRE(phase_pre), .DIS(phase_dis));

    initial begin
        // Evaluate a 1, then precharge
        in_data = 1'b0;
        pre = 1'b0;
        dis = 1'b0;
        #1 in_data = 1'b1;
        #1 pre = 1'b1;
        start = $realtime;
        @(negedge out) $display("pre_rise_to_out_fall_ps %0.1f", ($realtime - start) * 1000);
        #1 pre = 1'b0;
        start = $realtime;
        @(posedge out) $display("pre_fall_to_out_rise_ps %0.1f", ($realtime - start) * 1000);

        // Release the reset at a falling clock edge, then take one rising edge
        clk = 1'b0;
        reset_b = 1'b0;
        #1 reset_b = 1'b1;
        #1 clk = 1'b1;
        start = $realtime;
        @(posedge phase_pre) $display("clk_rise_to_pre_rise_ps %0.1f", ($realtime - start) * 1000);
        #1 $finish;
    end
endmodule
