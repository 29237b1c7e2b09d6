// two XOR flavours, one of them twice, with the pins in another order
module block_xor (a, b, c, y0, y1, y2);
    input a, b, c;
    output y0, y1, y2;
    xor2_1_mixed m1 (.B(b), .A(a), .Y(y1));
    xor2_1 f0 (.A(a), .B( c ), .Y(y0));
    xor2_1_mixed m0 (.A(c), .B(a), .Y(y2));
endmodule
