// $tribuf of read_liberty as a multiplexer that selects a constant z, which
// setundef can then turn into 0 or 1 on both sides of the proof alike.
(* techmap_celltype = "$tribuf" *)
module tribuf_as_mux (A, EN, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A;
  input EN;
  output [WIDTH-1:0] Y;

  assign Y = EN ? A : {WIDTH{1'bz}};
endmodule
