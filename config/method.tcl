# Deck and measurement settings.
tstart_ns        0.05
step_ceiling_ns  0.001
settle_ns        0.5
settle_ns_per_ff 0.2
rail_tolerance   0.01
crossing_tolerance_ns 1e-6
workers          2
capacitance_point {3 3}
