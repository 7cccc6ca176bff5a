# Deck, step control, convergence and measurement settings.
tstart_ns             0.05
probe_settle_ns       0.5
probe_settle_ns_per_ff 0.2
ceiling_divisor       40
delay_span            5
edge_span             10
rerun_ceilings        20
smallest_ceiling_ns   1e-7
most_extensions       2
most_halvings         3
converge_pct          0.5
converge_ps           0.1
rail_tolerance        0.01
crossing_tolerance_ns 1e-6
workers               2
# input charge is measured at this point of the kit's own grid, which a
# refined grid keeps
capacitance_point     {3 3}
