module seq_small(clk, rst_n, d, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  output y;
  wire y;
  wire _0_;
  wire \core.state ;
  sg13g2_a21oi_1 _1_ (
    .B1(\core.state ),
    .Y(_0_),
    .A2(d[0]),
    .A1(d[1])
  );
  sg13g2_dfrbpq_1 _2_ (
    .RESET_B(rst_n),
    .D(_0_),
    .Q(\core.state ),
    .CLK(clk)
  );
  sg13g2_inv_1 _3_ (
    .Y(q),
    .A(\core.state )
  );
  assign y = \core.state ;
endmodule
