// Three-stage path for the POCV probe at a corner whose sigma tables are inv_8's alone.
module three_stage (in, out);
  input in;
  output out;
  wire n1, n2;

  sg13g2_inv_8 u1 (.A(in), .Y(n1));
  sg13g2_inv_8 u2 (.A(n1), .Y(n2));
  sg13g2_inv_8 u3 (.A(n2), .Y(out));
endmodule
