// two domino cells and an xor on one clock, for the block op check
module blockop_case (CLK, a, b, y, z);
    input CLK;
    input [1:0] a;
    input b;
    output y;
    output z;
    wire g;
    dom_and2_1_mixed g0 (.A(a[1]), .B(a[0]), .CLK(CLK), .Y(g));
    dom_ao21_1_fast c0 (.A1(g), .A2(b), .B1(a[0]), .CLK(CLK), .Y(y));
    xor2_1_mixed h0 (.A(g), .B(b), .Y(z));
endmodule
