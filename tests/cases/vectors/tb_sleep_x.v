// Icarus bench of the sleep behaviour of views/plaquad.v: a read while SLEEP is high gives X,
// a read at the release edge (before the recovery time) gives X when the model's T_WAKE > 0,
// the contents survive the sleep, a read after the wake returns them.
// Prints "SLEEPX PASS" or "SLEEPX FAIL <why>".
`timescale 1ns/1ps
module tb_sleep_x;
    reg CLK = 0, CE = 0, WE = 0, SLEEP = 0;
    reg [4:0] A = 0;
    reg [7:0] DIN = 0;
    wire [7:0] DOUT;
    integer bad = 0;
    plaquad dut (.CLK(CLK), .CE(CE), .WE(WE), .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]), .A4(A[4]),
                 .DIN0(DIN[0]), .DIN1(DIN[1]), .DIN2(DIN[2]), .DIN3(DIN[3]), .DIN4(DIN[4]),
                 .DIN5(DIN[5]), .DIN6(DIN[6]), .DIN7(DIN[7]), .SLEEP(SLEEP),
                 .DOUT0(DOUT[0]), .DOUT1(DOUT[1]), .DOUT2(DOUT[2]), .DOUT3(DOUT[3]), .DOUT4(DOUT[4]),
                 .DOUT5(DOUT[5]), .DOUT6(DOUT[6]), .DOUT7(DOUT[7]));
    task cycle(input we, input [4:0] a, input [7:0] d);
        begin
            CE = 1; WE = we; A = a; DIN = d;
            #1 CLK = 1;
            #3 CLK = 0;
            #2 CE = 0;
        end
    endtask
    initial begin
        cycle(1, 5'h03, 8'h5a);
        cycle(1, 5'h13, 8'hc3);
        cycle(0, 5'h03, 8'h00);
        if (DOUT !== 8'h5a) begin bad = bad + 1; $display("SLEEPX FAIL read before sleep %h", DOUT); end
        #5 SLEEP = 1;
        #50;
        cycle(0, 5'h13, 8'h00);
        if (DOUT !== 8'bx) begin bad = bad + 1; $display("SLEEPX FAIL read in sleep gave %h, not X", DOUT); end
        #5 SLEEP = 0;
        #100;
        cycle(0, 5'h13, 8'h00);
        if (DOUT !== 8'hc3) begin bad = bad + 1; $display("SLEEPX FAIL word 13 after wake %h", DOUT); end
        cycle(0, 5'h03, 8'h00);
        if (DOUT !== 8'h5a) begin bad = bad + 1; $display("SLEEPX FAIL word 03 after wake %h", DOUT); end
        if (dut.T_WAKE > 0.0) begin
            SLEEP = 1; #50;
            CE = 1; WE = 0; A = 5'h13;
            SLEEP = 0;
            #(dut.T_WAKE / 2) CLK = 1;
            #3 CLK = 0;
            #2 CE = 0;
            if (DOUT !== 8'bx) begin bad = bad + 1; $display("SLEEPX FAIL read before wake gave %h, not X", DOUT); end
        end
        if (bad == 0) $display("SLEEPX PASS");
        $finish;
    end
endmodule
