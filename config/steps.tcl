# Accuracy check of the step control against a fine-step reference.
decks {
    {cell sky130_fd_sc_hd__a2111oi_1 arc A1-Y@A2&!B1&!C1&!D1 edges {rise fall}}
    {cell sky130_fd_sc_hd__xnor3_1 arc A-X@B&!C edges {rise fall}}
}

# reference runs: a ceiling of a 400th of the faster of the input and
# output 20%-80% times, and a tight reltol
reference_divisor 400
reference_reltol  1e-5

# a tenth of the bound on points between the index points
bound_pct 0.5
bound_ps  0.2

# the points compared, by grid index: the four corners, the centre (the
# lower middle index of an even count), and the interior points of the
# first slew row and of the last load column
points {corners centre {row 0} {column end}}
