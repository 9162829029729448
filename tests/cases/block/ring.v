module ring ();
  wire [2:0] n;

  INV_X1 inv0 (.A(n[2]), .Y(n[0]));
  INV_X1 inv1 (.A(n[0]), .Y(n[1]));
  INV_X1 inv2 (.A(n[1]), .Y(n[2]));
endmodule
