module undriven (A, Y);
  input A;
  output Y;
  wire floating;

  AOI21_X1 aoi0 (.A1(A), .A2(A), .B(floating), .Y(Y));
endmodule
