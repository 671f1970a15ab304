// Icarus testbench: runs one .vec file (plaquad/views/views_vectors.py format) on views/plaquad.v and
// checks every read against the expected word. Prints "VEC PASS <n reads>" or "VEC FAIL ...".
// Inputs change `setup` before each CLK rise, CLK high for half the period (as bench_macro);
// between accesses CE is 0.
`timescale 1ns/1ps
module tb_plaquad;
    reg CLK = 0, CE = 0, WE = 0, SLEEP = 0;
    reg [4:0] A = 0;
    reg [7:0] DIN = 0;
    wire [7:0] DOUT;
    plaquad dut (.CLK(CLK), .CE(CE), .WE(WE), .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]), .A4(A[4]),
                 .DIN0(DIN[0]), .DIN1(DIN[1]), .DIN2(DIN[2]), .DIN3(DIN[3]), .DIN4(DIN[4]),
                 .DIN5(DIN[5]), .DIN6(DIN[6]), .DIN7(DIN[7]), .SLEEP(SLEEP),
                 .DOUT0(DOUT[0]), .DOUT1(DOUT[1]), .DOUT2(DOUT[2]), .DOUT3(DOUT[3]), .DOUT4(DOUT[4]),
                 .DOUT5(DOUT[5]), .DOUT6(DOUT[6]), .DOUT7(DOUT[7]));
    integer fd, n, x, y, z, reads, errors, line;
    reg [8*8-1:0] kind;
    reg [8*200-1:0] buf_;
    reg [8*400-1:0] path;
    real period, setup, t_next;
    initial begin
        if (!$value$plusargs("VEC=%s", path)) begin
            $display("VEC FAIL no +VEC=file"); $finish;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin $display("VEC FAIL cannot open %0s", path); $finish; end
        reads = 0; errors = 0; line = 0; period = 6.0; setup = 1.0;
        t_next = 2.0;                   // first CLK rise (bench_macro.T0)
        while (!$feof(fd)) begin
            buf_ = 0;
            n = $fgets(buf_, fd);
            line = line + 1;
            kind = 0;
            n = $sscanf(buf_, "%s %d %d %d", kind, x, y, z);
            if (n >= 1 && kind == "T") begin
                period = x / 1000.0; setup = y / 1000.0;
            end else if (n >= 1 && kind == "I") begin
                n = $sscanf(buf_, "%s %h %h", kind, x, y);
                dut.mem[x] = y;
            end else if (n >= 1 && kind == "S") begin
                // previous cycle ended at t_next; SLEEP after gap, for the hold, CLK after first
                #(t_next + x / 1000.0 - $realtime) SLEEP = 1;
                #(y / 1000.0) SLEEP = 0;
                t_next = $realtime + z / 1000.0;
            end else if (n >= 1 && (kind == "W" || kind == "R")) begin
                n = $sscanf(buf_, "%s %h %h", kind, x, y);
                #(t_next - setup - $realtime);
                CE = 1; WE = (kind == "W"); A = x;
                if (kind == "W") DIN = y;
                #(setup) CLK = 1;
                #(period / 2) CLK = 0;
                #(period / 2 - setup - 0.05);   // DOUT just before the next inputs (it changes only at a CLK rise)
                if (kind == "R") begin
                    reads = reads + 1;
                    if (DOUT !== y[7:0]) begin
                        errors = errors + 1;
                        $display("VEC MISMATCH line %0d: read %02h got %02h expected %02h", line, x, DOUT, y[7:0]);
                    end
                end
                #0.05;
                CE = 0;
                t_next = t_next + period;
            end
        end
        if (errors == 0 && reads > 0) $display("VEC PASS %0d reads", reads);
        else $display("VEC FAIL %0d of %0d reads wrong", errors, reads);
        $finish;
    end
endmodule
