# ECSM playback: each written waveform played into the next stage.

# the bound on the next stage's delay and transition: 5% or 2 ps, whichever
# is larger
bound_pct 5
bound_ps  2

# the next stage, and its own load as a count of its input capacitance
receiver sky130_fd_sc_hd__inv_1
fanout   4

# ngspice takes at most a few hundred points in one alter of a PWL source
# and silently keeps the old ones past that (450 passed, 500 did not in
# ngspice 45), so a full-resolution waveform is split over series sources
# of at most this many points each
segment_points 200

# the stop time runs this many of the next stage's guessed 20%-80% times
# past the sampled waveform's end, and is doubled at most this many times
# for a next stage that has not settled
settle_edges    10
most_extensions 2

# the PWL sources' own threshold crossing must lie this close to the
# waveform's, which shows that each source took its points
source_tolerance_ps 0.05
