source [file join [file dirname [info script]] setup.tcl]

test bench-timed-1 {every transient of a deck is followed by its own timing line, indent kept} {
    nisense::bench::timed "* deck\n    tran 1p 2n 0 1p\n      tran \$&ceiling \$&tstop 0 \$&ceiling\nquit\n"
} "* deck\n    tran 1p 2n 0 1p\n    rusage trantime\n      tran \$&ceiling \$&tstop 0 \$&ceiling\n      rusage trantime\nquit\n"

test bench-floor-1 {the transient times of a log are summed} {
    nisense::bench::transient_seconds "Transient analysis time = 0.25\nnoise\nTransient analysis time = 1.5\n"
} 1.75

test bench-floor-2 {a log with no timing line sums to zero, which the caller must not divide by} {
    nisense::bench::transient_seconds "nisense end\n"
} 0.0

cleanupTests
