# The three-state gate: OpenSTA's report_dcalc against ngspice on the
# tables of a three-state output.

# the bound: 5% or 2 ps, whichever is larger
bound_pct 5
bound_ps  2

cell   sky130_fd_sc_hd__ebufn_8
output Z

# Places in the library's grid, as {slew load} indices from 0: the grid
# point checked, and the grid cell whose centre is checked. A
# one-dimensional table takes the slew index of the grid point, and the
# midpoint of every slew interval, because the unseen-point check takes no
# such table. The grid point lies at a light load, where the pin's own
# capacitance is most of the total.
grid_point {1 1}
grid_cell  {3 3}
