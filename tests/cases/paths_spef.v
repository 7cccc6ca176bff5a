// A short chain for the SPEF writer's tests, in the cells of liberty/sample_tt.lib.
module paths_spef (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__ebufn_8 u3 (.A(n2), .TE_B(1'b0), .Z(out));
endmodule
