source [file join [file dirname [info script]] setup.tcl]

test smoke-1 {a number with an engineering suffix} {
    nisense::util::spice_number 650000u
} 0.65

cleanupTests
