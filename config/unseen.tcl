# The unseen-point check and grid refinement.

# the bound between grid points: 5% or 2 ps, whichever is larger
bound_pct 5
bound_ps  2

# CI's time estimate, which make refine prints for the grids it writes
ci_workers       4
ci_limit_minutes 50
# the rest of CI (installs, tests, the step check, the three-state gate,
# the playback, signoff and its faults, the histograms): the clean-clone CI
# run of commit 0df586a on four workers took 2301 s, of which
# characterising the sample took 513 s and its unseen decks 144 s
ci_rest_seconds  1644
