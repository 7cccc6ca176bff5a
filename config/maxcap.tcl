# Bisection of max_capacitance.
# the bracket's top is this many times the grid's largest load
range_factor  16
steps         12
# Twelve halvings of the bracket of every committed tt grid leave it 0.16% to
# 0.23% wide (fa_2 COUT, with the widest load range, is the widest), so a
# bracket above 0.5% means the bisection stopped short.
tolerance_pct 0.5
