module garbled (A, Y);
  input A;
  output Y;
  wire a_n;

  INV_X1 inv0 (.A(A) .Y(a_n));
  INV_X1 inv1 (.A(a_n), .Y(Y));
endmodule
