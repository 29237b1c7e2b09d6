// lib_inv_port: inv_1 driving an output port, for the max_capacitance check
module lib_inv_port (A, Y);
  input A;
  output Y;
  inv_1 driver (.A(A), .Y(Y));
endmodule
