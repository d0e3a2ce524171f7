// Three-stage path for the POCV probe: inv_8, nand3_1 with B and C tied high, inv_8.
module three_stage (in, out);
  input in;
  output out;
  wire n1, n2;

  sg13g2_inv_8 u1 (.A(in), .Y(n1));
  sg13g2_nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sg13g2_inv_8 u3 (.A(n2), .Y(out));
endmodule
