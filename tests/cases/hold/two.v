// Two flip-flops in a row, so that OpenROAD has a design to link.
module two (
  input  wire clk,
  input  wire rst_n,
  input  wire d,
  output wire q
);

  wire middle;

  sg13g2_dfrbpq_1 launch  (.CLK(clk), .RESET_B(rst_n), .D(d),      .Q(middle));
  sg13g2_dfrbpq_1 capture (.CLK(clk), .RESET_B(rst_n), .D(middle), .Q(q));

endmodule
