module unknown_cell (A, B, Y);
  input A;
  input B;
  output Y;

  NAND2_X1 nand0 (.A(A), .B(B), .Y(Y));
endmodule
