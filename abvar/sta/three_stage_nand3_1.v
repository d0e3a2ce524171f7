// Three-stage path for the POCV probe at a corner whose sigma tables are nand3_1's alone,
// each stage from A with B and C tied high.
module three_stage (in, out);
  input in;
  output out;
  wire n1, n2;

  sg13g2_nand3_1 u1 (.A(in), .B(1'b1), .C(1'b1), .Y(n1));
  sg13g2_nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sg13g2_nand3_1 u3 (.A(n2), .B(1'b1), .C(1'b1), .Y(out));
endmodule
