// Testbench that prints the delay of every output edge, SDF annotated when SDF_FILE is defined.
`timescale 1ns/1fs
module testbench;
  reg a_dlys2 = 0, a_dlys4 = 0, a_pdly2 = 0, s = 0;
  reg measuring = 0;
  wire x_dlys2, x_dlys4, x_pdly2;
  real start_dlys2, start_dlys4, start_pdly2;

  cells dut (.a_dlys2(a_dlys2), .a_dlys4(a_dlys4), .a_pdly2(a_pdly2), .s(s),
             .x_dlys2(x_dlys2), .x_dlys4(x_dlys4), .x_pdly2(x_pdly2));

  // EDGE TIMES
  always @(a_dlys2) start_dlys2 = $realtime;
  always @(a_dlys4) start_dlys4 = $realtime;
  always @(a_pdly2) start_pdly2 = $realtime;

  always @(x_dlys2) if (measuring) $display("edge x_dlys2 - %b %.6f", x_dlys2, $realtime - start_dlys2);
  always @(x_dlys4) if (measuring) $display("edge x_dlys4 - %b %.6f", x_dlys4, $realtime - start_dlys4);
  always @(x_pdly2) if (measuring) $display("edge x_pdly2 %b %b %.6f", s, x_pdly2, $realtime - start_pdly2);

  // STIMULUS
  // Edges are 5 ns apart, far longer than any delay at these loads, so each output edge follows
  // its own input edge.
  initial begin
`ifdef SDF_FILE
    $sdf_annotate(`SDF_FILE, dut);
`endif
    #5 measuring = 1;
    {a_dlys2, a_dlys4, a_pdly2} = 3'b111;
    #5 {a_dlys2, a_dlys4, a_pdly2} = 3'b000;
    #5 s = 1;
    #5 a_pdly2 = 1;
    #5 a_pdly2 = 0;
    #5 $display("done");
    $finish(0);
  end
endmodule
