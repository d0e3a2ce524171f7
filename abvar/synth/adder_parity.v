// Ripple-carry adder with a parity tree over its sum and carry out. The carry
// chain gives the mapped netlist a sensitised path of 18 stages. Five bits keep
// the whole netlist small enough to simulate at seven corners within the CI
// budget.
module adder_parity #(parameter WIDTH = 5) (a, b, cin, sum, cout, parity);
  input [WIDTH-1:0] a, b;
  input cin;
  output [WIDTH-1:0] sum;
  output cout, parity;

  wire [WIDTH:0] carry;
  assign carry[0] = cin;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      assign sum[i] = a[i] ^ b[i] ^ carry[i];
      assign carry[i + 1] = (a[i] & b[i]) | (carry[i] & (a[i] ^ b[i]));
    end
  endgenerate

  assign cout = carry[WIDTH];
  assign parity = ^{sum, cout};
endmodule
