module unknown_pin (A, B, Y);
  input A;
  input B;
  output Y;

  AOI21_X1 aoi0 (.A1(A), .A2(B), .B(A), .C(B), .Y(Y));
endmodule
