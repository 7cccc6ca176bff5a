// Timed path through ebufn_8 with TE_B tied low, so the buffer drives.
module path_ebufn (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__nand2_1 u1 (.A(in), .B(1'b1), .Y(n1));
  sky130_fd_sc_hd__ebufn_8 u2 (.A(n1), .TE_B(1'b0), .Z(n2));
  sky130_fd_sc_hd__mux2i_1 u3 (.A0(n2), .A1(1'b0), .S(1'b0), .Y(n3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__o2bb2ai_4 u5 (.A1_N(1'b0), .A2_N(1'b0), .B1(n4), .B2(1'b0), .Y(n5));
  sky130_fd_sc_hd__inv_1 u6 (.A(n5), .Y(out));
endmodule
