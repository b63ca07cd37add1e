// One instance of each delay cell, driven from the top ports.
module cells (a_dlys2, a_dlys4, a_pdly2, s, x_dlys2, x_dlys4, x_pdly2);
  input a_dlys2, a_dlys4, a_pdly2, s;
  output x_dlys2, x_dlys4, x_pdly2;

  // OpenSTA writes the SDF cells in the order of their instance names
  DLYS2_1 u1_dlys2 (.X(x_dlys2), .A(a_dlys2));
  DLYS4_1 u2_dlys4 (.X(x_dlys4), .A(a_dlys4));
  PDLY2_1 u3_pdly2 (.X(x_pdly2), .A(a_pdly2), .S(s));
endmodule
