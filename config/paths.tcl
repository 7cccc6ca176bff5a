# Timed paths: OpenSTA against ngspice on the deck of write_path_spice.

# the whole-path delay must agree within this share of ngspice's
bound_pct 10

# SDF digits (ns), and the supply pins that write_path_spice names
sdf_digits 6
power  VPWR
ground VGND

# Each chain's Verilog, its input and output ports, the input slew (ps, the
# library's slew thresholds) and the lumped wire capacitance of every driven
# net (fF), the output net's being the load of the chain. The
# capacitances grow where a big driver sits, as on n2 behind ebufn_8.
chains {
    path_xnor3 {
        verilog tests/cases/paths/path_xnor3.v
        input in
        output out
        slew_ps 100
        wire_ff {in 1 n1 3 n2 4 n3 2.5 n4 6 out 5}
    }
    path_ebufn {
        verilog tests/cases/paths/path_ebufn.v
        input in
        output out
        slew_ps 250
        wire_ff {in 1 n1 2 n2 40 n3 3 n4 8 n5 5 out 12}
    }
    path_adder {
        verilog tests/cases/paths/path_adder.v
        input in
        output out
        slew_ps 50
        wire_ff {in 1 n1 1.5 n2 3 n3 4 n4 2 n5 3 out 2}
    }
}
