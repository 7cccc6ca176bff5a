# The unseen-point check and grid refinement.

# the bound between grid points: 5% or 2 ps, whichever is larger
bound_pct 5
bound_ps  2

# CI's time estimate, which make refine prints for the grids it writes
ci_workers       4
ci_limit_minutes 50
# the rest of CI (installs, tests, the step check, the three-state gate,
# the playback, signoff and its faults, the histograms): the clean-clone CI
# run of commit f2c57c9 on four workers took 1042 s, of which
# characterising the sample took 230 s and its unseen decks 78 s
ci_rest_seconds  734
