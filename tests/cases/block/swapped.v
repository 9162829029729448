// Planted fault: A2 and B2 of sel5 swapped.
//
// Divisor select and completion unit of one radix-2 SRT divider stage,
// for 16 bits, in the stageslice cells (after "A Zero-Overhead Self-Timed
// 160-ns 54-b CMOS Divider", Sections II to IV).
//
// The stage adds T = -q * D to twice its partial remainder. The quotient
// digit q comes in a sign and zero code, valid while EN is high:
//
//   EN QZ QS   q    T     TN       CIN
//   0  x  x    -    0     all 1    0     (no digit yet)
//   1  1  x    0    0     all 1    0
//   1  0  0   +1   -D     D        1     (-D = ~D + 1)
//   1  0  1   -1   +D     ~D       0
//
// TN is T in ones' complement form, inverted: the AOI22 select gives the
// complement, and the adder that takes it reads TN as the inverted rail.
// CIN is the carry into bit 0 that completes -D.
//
// DONE holds the completion signals of the stage's 16 bit slices. DONE_NN
// is their AND, from a NAND4/NOR4 tree: it rises after the last slice and
// falls after the first one that resets. DONE_C2 is the same from a tree
// of C-elements: it rises after the last slice and falls after the last
// one too, and holds in between.

module divisor_select16 (EN, QS, QZ, D, DONE, TN, CIN, DONE_NN, DONE_C2);
  input EN;
  input QS;
  input QZ;
  input [15:0] D;
  input [15:0] DONE;
  output [15:0] TN;
  output CIN;
  output DONE_NN;
  output DONE_C2;

  wire hi, lo;
  wire qz_n, qs_n, g_n, sub, add;
  wire sub_hi, add_lo, add_hi;
  wire [15:0] d_n;
  wire [3:0] na;
  wire [7:0] c1;
  wire [3:0] c2;
  wire [1:0] c3;

  // Ties for the inputs that the decode does not use
  TIEHI tie_hi (.Y(hi));
  TIELO tie_lo (.Y(lo));

  // Digit decode: g_n is low for a valid nonzero digit, sub for q = +1
  // and add for q = -1
  INV_X1   dec_qz (.A(QZ), .Y(qz_n));
  INV_X1   dec_qs (.A(QS), .Y(qs_n));
  AOI21_X1 dec_g  (.A1(EN), .A2(qz_n), .B(lo), .Y(g_n));
  AOI21_X1 dec_sub (.A1(g_n), .A2(hi), .B(QS), .Y(sub));
  OAI21_X1 dec_add (.A1(g_n), .A2(qs_n), .B(hi), .Y(add));

  // Select fan-out: one buffer for each half word and select. The low
  // half's sub buffer also drives CIN, which is sub itself.
  BUF_X2 buf_sub_lo (.A(sub), .Y(CIN));
  BUF_X2 buf_sub_hi (.A(sub), .Y(sub_hi));
  BUF_X2 buf_add_lo (.A(add), .Y(add_lo));
  BUF_X2 buf_add_hi (.A(add), .Y(add_hi));

  // Select: TN[i] = !((sub & !D[i]) | (add & D[i])), with CIN as sub
  // for bits 0 to 7
  INV_X1 inv_d0  (.A(D[0]),  .Y(d_n[0]));
  INV_X1 inv_d1  (.A(D[1]),  .Y(d_n[1]));
  INV_X1 inv_d2  (.A(D[2]),  .Y(d_n[2]));
  INV_X1 inv_d3  (.A(D[3]),  .Y(d_n[3]));
  INV_X1 inv_d4  (.A(D[4]),  .Y(d_n[4]));
  INV_X1 inv_d5  (.A(D[5]),  .Y(d_n[5]));
  INV_X1 inv_d6  (.A(D[6]),  .Y(d_n[6]));
  INV_X1 inv_d7  (.A(D[7]),  .Y(d_n[7]));
  INV_X1 inv_d8  (.A(D[8]),  .Y(d_n[8]));
  INV_X1 inv_d9  (.A(D[9]),  .Y(d_n[9]));
  INV_X1 inv_d10 (.A(D[10]), .Y(d_n[10]));
  INV_X1 inv_d11 (.A(D[11]), .Y(d_n[11]));
  INV_X1 inv_d12 (.A(D[12]), .Y(d_n[12]));
  INV_X1 inv_d13 (.A(D[13]), .Y(d_n[13]));
  INV_X1 inv_d14 (.A(D[14]), .Y(d_n[14]));
  INV_X1 inv_d15 (.A(D[15]), .Y(d_n[15]));

  AOI22_X1 sel0  (.A1(CIN), .A2(d_n[0]),  .B1(add_lo), .B2(D[0]),  .Y(TN[0]));
  AOI22_X1 sel1  (.A1(CIN), .A2(d_n[1]),  .B1(add_lo), .B2(D[1]),  .Y(TN[1]));
  AOI22_X1 sel2  (.A1(CIN), .A2(d_n[2]),  .B1(add_lo), .B2(D[2]),  .Y(TN[2]));
  AOI22_X1 sel3  (.A1(CIN), .A2(d_n[3]),  .B1(add_lo), .B2(D[3]),  .Y(TN[3]));
  AOI22_X1 sel4  (.A1(CIN), .A2(d_n[4]),  .B1(add_lo), .B2(D[4]),  .Y(TN[4]));
  AOI22_X1 sel5  (.A1(CIN), .A2(D[5]),    .B1(add_lo), .B2(d_n[5]),  .Y(TN[5]));
  AOI22_X1 sel6  (.A1(CIN), .A2(d_n[6]),  .B1(add_lo), .B2(D[6]),  .Y(TN[6]));
  AOI22_X1 sel7  (.A1(CIN), .A2(d_n[7]),  .B1(add_lo), .B2(D[7]),  .Y(TN[7]));
  AOI22_X1 sel8  (.A1(sub_hi), .A2(d_n[8]),  .B1(add_hi), .B2(D[8]),  .Y(TN[8]));
  AOI22_X1 sel9  (.A1(sub_hi), .A2(d_n[9]),  .B1(add_hi), .B2(D[9]),  .Y(TN[9]));
  AOI22_X1 sel10 (.A1(sub_hi), .A2(d_n[10]), .B1(add_hi), .B2(D[10]), .Y(TN[10]));
  AOI22_X1 sel11 (.A1(sub_hi), .A2(d_n[11]), .B1(add_hi), .B2(D[11]), .Y(TN[11]));
  AOI22_X1 sel12 (.A1(sub_hi), .A2(d_n[12]), .B1(add_hi), .B2(D[12]), .Y(TN[12]));
  AOI22_X1 sel13 (.A1(sub_hi), .A2(d_n[13]), .B1(add_hi), .B2(D[13]), .Y(TN[13]));
  AOI22_X1 sel14 (.A1(sub_hi), .A2(d_n[14]), .B1(add_hi), .B2(D[14]), .Y(TN[14]));
  AOI22_X1 sel15 (.A1(sub_hi), .A2(d_n[15]), .B1(add_hi), .B2(D[15]), .Y(TN[15]));

  // Completion, AND tree: four NAND4 and one NOR4
  NAND4_X1 nn0 (.A(DONE[0]),  .B(DONE[1]),  .C(DONE[2]),  .D(DONE[3]),  .Y(na[0]));
  NAND4_X1 nn1 (.A(DONE[4]),  .B(DONE[5]),  .C(DONE[6]),  .D(DONE[7]),  .Y(na[1]));
  NAND4_X1 nn2 (.A(DONE[8]),  .B(DONE[9]),  .C(DONE[10]), .D(DONE[11]), .Y(na[2]));
  NAND4_X1 nn3 (.A(DONE[12]), .B(DONE[13]), .C(DONE[14]), .D(DONE[15]), .Y(na[3]));
  NOR4_X1  nn_all (.A(na[0]), .B(na[1]), .C(na[2]), .D(na[3]), .Y(DONE_NN));

  // Completion, C-element tree: 8, 4, 2 and 1 C2_X1
  C2_X1 c2_0  (.A(DONE[0]),  .B(DONE[1]),  .Y(c1[0]));
  C2_X1 c2_1  (.A(DONE[2]),  .B(DONE[3]),  .Y(c1[1]));
  C2_X1 c2_2  (.A(DONE[4]),  .B(DONE[5]),  .Y(c1[2]));
  C2_X1 c2_3  (.A(DONE[6]),  .B(DONE[7]),  .Y(c1[3]));
  C2_X1 c2_4  (.A(DONE[8]),  .B(DONE[9]),  .Y(c1[4]));
  C2_X1 c2_5  (.A(DONE[10]), .B(DONE[11]), .Y(c1[5]));
  C2_X1 c2_6  (.A(DONE[12]), .B(DONE[13]), .Y(c1[6]));
  C2_X1 c2_7  (.A(DONE[14]), .B(DONE[15]), .Y(c1[7]));
  C2_X1 c2_8  (.A(c1[0]), .B(c1[1]), .Y(c2[0]));
  C2_X1 c2_9  (.A(c1[2]), .B(c1[3]), .Y(c2[1]));
  C2_X1 c2_10 (.A(c1[4]), .B(c1[5]), .Y(c2[2]));
  C2_X1 c2_11 (.A(c1[6]), .B(c1[7]), .Y(c2[3]));
  C2_X1 c2_12 (.A(c2[0]), .B(c2[1]), .Y(c3[0]));
  C2_X1 c2_13 (.A(c2[2]), .B(c2[3]), .Y(c3[1]));
  C2_X1 c2_14 (.A(c3[0]), .B(c3[1]), .Y(DONE_C2));
endmodule
