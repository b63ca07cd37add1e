// Register lanes through every bolt delay cell, for a routed demonstration on ihp-sg13g2.
module holdfix (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       late,    // PDLY2_1 tap select, registered
  input  wire [7:0] d,
  output wire [7:0] q
);

  reg       late_q;
  reg [7:0] launch;
  reg [7:0] short_q;
  reg [7:0] long_q;
  reg [7:0] tap_q;

  wire [7:0] short_d;
  wire [7:0] long_d;
  wire [7:0] tap_d;

  // DELAY CELLS
  genvar lane;
  generate
    for (lane = 0; lane < 8; lane = lane + 1) begin : lanes
      DLYS2_1 short_delay (.A(launch[lane]),  .X(short_d[lane]));
      DLYS4_1 long_delay  (.A(short_q[lane]), .X(long_d[lane]));
      PDLY2_1 tap_delay   (.A(long_q[lane]),  .S(late_q), .X(tap_d[lane]));
    end
  endgenerate

  // REGISTERS
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      late_q  <= 1'b0;
      launch  <= 8'b0;
      short_q <= 8'b0;
      long_q  <= 8'b0;
      tap_q   <= 8'b0;
    end else begin
      late_q  <= late;
      launch  <= d;
      short_q <= short_d;
      long_q  <= long_d;
      tap_q   <= tap_d;
    end
  end

  assign q = tap_q;

endmodule
