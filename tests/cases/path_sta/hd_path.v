// Timed path through the six study cells of sky130_fd_sc_hd
module path (path_in, path_out);
  input path_in;
  output path_out;
  wire n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__inv_8 u1 (.A(path_in), .Y(n1));
  sky130_fd_sc_hd__a2bb2o_1 u2 (.A1_N(1'b1), .A2_N(1'b1), .B1(n1), .B2(1'b1), .X(n2));
  sky130_fd_sc_hd__mux2i_1 u3 (.A0(1'b0), .A1(1'b1), .S(n2), .Y(n3));
  sky130_fd_sc_hd__xnor2_1 u4 (.A(1'b1), .B(n3), .Y(n4));
  sky130_fd_sc_hd__o211a_1 u5 (.A1(n4), .A2(1'b0), .B1(1'b1), .C1(1'b1), .X(n5));
  sky130_fd_sc_hd__ebufn_2 u6 (.A(n5), .TE_B(1'b0), .Z(path_out));
endmodule
