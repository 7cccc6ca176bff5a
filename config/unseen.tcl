# The unseen-point check and grid refinement.

# the bound between grid points: 5% or 2 ps, whichever is larger
bound_pct 5
bound_ps  2

# CI's time estimate, which make refine prints for the grids it writes
ci_workers       2
ci_limit_minutes 50
# the rest of CI (installs, tests, the step check, signoff and its faults):
# the CI run of commit 368012f took 763 s, of which characterising the
# sample took 215 s (README, Measured times)
ci_rest_seconds  548
