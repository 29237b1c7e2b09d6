// Three cells of the figures page's case
module block_case (A, CLK, Y, Z);
  input A;
  input CLK;
  output Y;
  output Z;
  wire n;

  inv_1 u_inv (.A(A), .Y(n));
  dom_and2_1_mixed u_and (.A(n), .B(A), .CLK(CLK), .Y(Y));
  dom_ao21_1_fast u_ao (.A1(n), .A2(A), .B1(Y), .CLK(CLK), .Y(Z));
endmodule
