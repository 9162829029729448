module two_drivers (A, B, Y);
  input A;
  input B;
  output Y;

  INV_X1 inv_a (.A(A), .Y(Y));
  INV_X1 inv_b (.A(B), .Y(Y));
endmodule
