// Lanes of our cells in a submodule, and a block with DLYS2_1 alone, for the floorplan hook.
module lane (
  input  wire clk,
  input  wire rst_n,
  input  wire late,
  input  wire d,
  output wire q
);

  wire short_d, long_d, tap_d, buffered;

  DLYS2_1 short_delay (.A(d), .X(short_d));
  DLYS4_1 long_delay  (.A(short_d), .X(long_d));
  PDLY2_1 tap_delay   (.A(long_d), .S(late), .X(tap_d));
  sg13g2_buf_1 drive  (.A(tap_d), .X(buffered));
  sg13g2_dfrbpq_1 capture (.CLK(clk), .RESET_B(rst_n), .D(buffered), .Q(q));

endmodule

module lanes (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       late,
  input  wire [1:0] d,
  output wire [1:0] q
);

  lane first  (.clk(clk), .rst_n(rst_n), .late(late), .d(d[0]), .q(q[0]));
  lane second (.clk(clk), .rst_n(rst_n), .late(late), .d(d[1]), .q(q[1]));

endmodule

module shorts (
  input  wire clk,
  input  wire rst_n,
  input  wire d,
  output wire q
);

  wire middle;

  DLYS2_1 short_delay (.A(d), .X(middle));
  sg13g2_dfrbpq_1 capture (.CLK(clk), .RESET_B(rst_n), .D(middle), .Q(q));

endmodule
