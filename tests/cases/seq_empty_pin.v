module seq_small(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B()
  );
endmodule
