// Timed path through xnor3_1 and a2111oi_1, side inputs tied to sensitise it.
module path_xnor3 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__xnor3_1 u3 (.A(n2), .B(1'b0), .C(1'b1), .X(n3));
  sky130_fd_sc_hd__a2111oi_1 u4 (.A1(n3), .A2(1'b1), .B1(1'b0), .C1(1'b0), .D1(1'b0), .Y(n4));
  sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(out));
endmodule
