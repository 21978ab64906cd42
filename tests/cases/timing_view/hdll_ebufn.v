// One hdll ebufn_2 between ports, for the timing view check against OpenSTA
module view_ebufn (in, te_b, out);
  input in;
  input te_b;
  output out;

  sky130_fd_sc_hdll__ebufn_2 u1 (.A(in), .TE_B(te_b), .Z(out));
endmodule
