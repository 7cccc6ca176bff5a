// $_TBUF_ as ebufn_8. TE_B is asserted low, so the enable is inverted here,
// and ABC removes the inversion again where the enable comes from one.
(* techmap_celltype = "$_TBUF_" *)
module tbuf_as_cell (A, E, Y);
  input A, E;
  output Y;

  sky130_fd_sc_hd__ebufn_8 _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
