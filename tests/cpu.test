source [file join [file dirname [info script]] setup.tcl]

# CPU of waited-for children, read from the kernel's process status, against
# the shell's own account of the same child.

set ticks [exec getconf CLK_TCK]

test cpu-1 {a busy child's CPU agrees with what the child's shell reports for itself} {
    set before [nisense::util::children_cpu]
    set output [exec sh -c {i=0; while [ $i -lt 400000 ]; do i=$((i + 1)); done; times}]
    set after [nisense::util::children_cpu]
    regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s} $output -> um us sm ss
    set own [expr {$um * 60 + $us + $sm * 60 + $ss}]
    set seen [expr {$after - $before}]
    list [expr {$own > 0.1}] [expr {abs($seen - $own) <= max(0.05, 0.1 * $own)}]
} {1 1}

test cpu-2 {user and system time of children from fields 16 and 17, past a name with a bracket and spaces} {
    expr {abs([nisense::util::children_cpu [file join $::cases cpu_stat.txt]] - 300.0 / $ticks) < 1e-9}
} 1

test cpu-3 {a garbled field fails} -body {
    nisense::util::children_cpu [file join $::cases cpu_stat_garbled.txt]
} -returnCodes error -match glob -result {garbled *cpu_stat_garbled.txt*}

test cpu-4 {a missing status file fails} -body {
    nisense::util::children_cpu [file join $::cases no_such_stat.txt]
} -returnCodes error -match glob -result {*no_such_stat.txt*}

cleanupTests
