// Timed path through both outputs of fa_2, with a2111oi_1 and xnor3_1 between.
module path_adder (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__fa_2 u2 (.A(n1), .B(1'b1), .CIN(1'b0), .COUT(n2), .SUM());
  sky130_fd_sc_hd__a2111oi_1 u3 (.A1(1'b0), .A2(1'b0), .B1(n2), .C1(1'b0), .D1(1'b0), .Y(n3));
  sky130_fd_sc_hd__fa_2 u4 (.A(n3), .B(1'b0), .CIN(1'b0), .COUT(), .SUM(n4));
  sky130_fd_sc_hd__xnor3_1 u5 (.A(1'b1), .B(1'b0), .C(n4), .X(n5));
  sky130_fd_sc_hd__nand2_1 u6 (.A(1'b1), .B(n5), .Y(out));
endmodule
