// Logic that needs every cell of the library, for synth/map.tcl.

// ABC's mapper gives a module one required time, the arrival at its slowest
// output, and trades speed for area on every path that is faster than that. Each
// function therefore has a module of its own, so its fastest mapping is kept.
// In one module the o2bb2ai_4 logic would become three nand2_1 and two inv_1,
// which are smaller and still meet the time of the xnor3_1 path.

module map_top (
  input a1, a2, b1, c1, d1,
  input mux_a0, mux_a1, mux_s,
  input xa, xb, xc,
  input oa1_n, oa2_n, ob1, ob2,
  input na, nb,
  input ia,
  input [1:0] add_a, add_b,
  input add_cin,
  input bus_a, bus_te_b,
  output y_a2111oi, y_mux2i, y_xnor3, y_o2bb2ai, y_nand2, y_inv,
  output [1:0] sum,
  output cout,
  output bus
);
  and_or_invert u_a2111oi (a1, a2, b1, c1, d1, y_a2111oi);
  inverting_mux u_mux2i (mux_a0, mux_a1, mux_s, y_mux2i);
  parity u_xnor3 (xa, xb, xc, y_xnor3);
  or_nand u_o2bb2ai (oa1_n, oa2_n, ob1, ob2, y_o2bb2ai);
  nand_gate u_nand2 (na, nb, y_nand2);
  inverter u_inv (ia, y_inv);
  adder u_fa (add_a, add_b, add_cin, sum, cout);
  bus_driver u_ebufn (bus_a, bus_te_b, bus);
endmodule

module and_or_invert (input a1, a2, b1, c1, d1, output y);
  assign y = !((a1 & a2) | b1 | c1 | d1);
endmodule

module inverting_mux (input a0, a1, s, output y);
  assign y = !(s ? a1 : a0);
endmodule

module parity (input a, b, c, output y);
  assign y = !(a ^ b ^ c);
endmodule

module or_nand (input a1_n, a2_n, b1, b2, output y);
  assign y = !((!a1_n | !a2_n) & (b1 | b2));
endmodule

module nand_gate (input a, b, output y);
  assign y = !(a & b);
endmodule

module inverter (input a, output y);
  assign y = !a;
endmodule

// two bits, so the carry between the full adders stays inside the netlist
module adder (input [1:0] a, b, input cin, output [1:0] sum, output cout);
  assign {cout, sum} = a + b + cin;
endmodule

module bus_driver (input a, te_b, output z);
  assign z = te_b ? 1'bz : a;
endmodule
