/* Test input for tests/test_paths.py, written by hand: four stages of the sample cells, timed
   with chain_linear.lib. The module takes the adder's name because abvar/sta/paths.tcl links that. */

module adder_parity(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n1;
  wire n2;
  wire n3;
  sg13g2_inv_8 u1 (.A(a), .Y(n1));
  sg13g2_nand3_1 u2 (.A(n1), .B(b), .C(b), .Y(n2));
  sg13g2_buf_1 u3 (.A(n2), .X(n3));
  sg13g2_nor2b_1 u4 (.A(n3), .B_N(b), .Y(y));
endmodule
