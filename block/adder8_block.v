// 8-bit ripple-carry adder on keeperslice cells
`timescale 1ns / 1ps
module adder8_block (CLK, a, b, cin, sum, cout, cout_n);
    input CLK;
    input [7:0] a;
    input [7:0] b;
    input cin;
    output [7:0] sum;
    output cout;
    output cout_n;

    wire [7:0] g;
    wire [7:0] p;
    wire [7:0] h;
    wire [7:1] c;

    // generate
    dom_and2_1_mixed g0 (.A(a[0]), .B(b[0]), .CLK(CLK), .Y(g[0]));
    dom_and2_1_mixed g1 (.A(a[1]), .B(b[1]), .CLK(CLK), .Y(g[1]));
    dom_and2_1_mixed g2 (.A(a[2]), .B(b[2]), .CLK(CLK), .Y(g[2]));
    dom_and2_1_mixed g3 (.A(a[3]), .B(b[3]), .CLK(CLK), .Y(g[3]));
    dom_and2_1_mixed g4 (.A(a[4]), .B(b[4]), .CLK(CLK), .Y(g[4]));
    dom_and2_1_mixed g5 (.A(a[5]), .B(b[5]), .CLK(CLK), .Y(g[5]));
    dom_and2_1_mixed g6 (.A(a[6]), .B(b[6]), .CLK(CLK), .Y(g[6]));
    dom_and2_1_mixed g7 (.A(a[7]), .B(b[7]), .CLK(CLK), .Y(g[7]));

    // propagate
    dom_ao21_1_mixed p0 (.A1(a[0]), .A2(a[0]), .B1(b[0]), .CLK(CLK), .Y(p[0]));
    dom_ao21_1_mixed p1 (.A1(a[1]), .A2(a[1]), .B1(b[1]), .CLK(CLK), .Y(p[1]));
    dom_ao21_1_mixed p2 (.A1(a[2]), .A2(a[2]), .B1(b[2]), .CLK(CLK), .Y(p[2]));
    dom_ao21_1_mixed p3 (.A1(a[3]), .A2(a[3]), .B1(b[3]), .CLK(CLK), .Y(p[3]));
    dom_ao21_1_mixed p4 (.A1(a[4]), .A2(a[4]), .B1(b[4]), .CLK(CLK), .Y(p[4]));
    dom_ao21_1_mixed p5 (.A1(a[5]), .A2(a[5]), .B1(b[5]), .CLK(CLK), .Y(p[5]));
    dom_ao21_1_mixed p6 (.A1(a[6]), .A2(a[6]), .B1(b[6]), .CLK(CLK), .Y(p[6]));
    dom_ao21_1_mixed p7 (.A1(a[7]), .A2(a[7]), .B1(b[7]), .CLK(CLK), .Y(p[7]));

    // carry chain
    dom_ao21_1_fast carry0 (.A1(p[0]), .A2(cin), .B1(g[0]), .CLK(CLK), .Y(c[1]));
    dom_ao21_1_fast carry1 (.A1(p[1]), .A2(c[1]), .B1(g[1]), .CLK(CLK), .Y(c[2]));
    dom_ao21_1_fast carry2 (.A1(p[2]), .A2(c[2]), .B1(g[2]), .CLK(CLK), .Y(c[3]));
    dom_ao21_1_fast carry3 (.A1(p[3]), .A2(c[3]), .B1(g[3]), .CLK(CLK), .Y(c[4]));
    dom_ao21_1_fast carry4 (.A1(p[4]), .A2(c[4]), .B1(g[4]), .CLK(CLK), .Y(c[5]));
    dom_ao21_1_fast carry5 (.A1(p[5]), .A2(c[5]), .B1(g[5]), .CLK(CLK), .Y(c[6]));
    dom_ao21_1_fast carry6 (.A1(p[6]), .A2(c[6]), .B1(g[6]), .CLK(CLK), .Y(c[7]));
    dom_ao21_1_fast carry7 (.A1(p[7]), .A2(c[7]), .B1(g[7]), .CLK(CLK), .Y(cout));

    // half sums
    xor2_1_mixed h0 (.A(a[0]), .B(b[0]), .Y(h[0]));
    xor2_1_mixed h1 (.A(a[1]), .B(b[1]), .Y(h[1]));
    xor2_1_mixed h2 (.A(a[2]), .B(b[2]), .Y(h[2]));
    xor2_1_mixed h3 (.A(a[3]), .B(b[3]), .Y(h[3]));
    xor2_1_mixed h4 (.A(a[4]), .B(b[4]), .Y(h[4]));
    xor2_1_mixed h5 (.A(a[5]), .B(b[5]), .Y(h[5]));
    xor2_1_mixed h6 (.A(a[6]), .B(b[6]), .Y(h[6]));
    xor2_1_mixed h7 (.A(a[7]), .B(b[7]), .Y(h[7]));

    // sums; only s7 ends the carry chain, so only it takes the fast xor2_1
    xor2_1_mixed s0 (.A(h[0]), .B(cin), .Y(sum[0]));
    xor2_1_mixed s1 (.A(h[1]), .B(c[1]), .Y(sum[1]));
    xor2_1_mixed s2 (.A(h[2]), .B(c[2]), .Y(sum[2]));
    xor2_1_mixed s3 (.A(h[3]), .B(c[3]), .Y(sum[3]));
    xor2_1_mixed s4 (.A(h[4]), .B(c[4]), .Y(sum[4]));
    xor2_1_mixed s5 (.A(h[5]), .B(c[5]), .Y(sum[5]));
    xor2_1_mixed s6 (.A(h[6]), .B(c[6]), .Y(sum[6]));
    xor2_1 s7 (.A(h[7]), .B(c[7]), .Y(sum[7]));

    inv_1 cout_inv (.A(cout), .Y(cout_n));
endmodule
