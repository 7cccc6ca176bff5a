# Small helpers shared by every stage.

namespace eval ::nisense {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

namespace eval ::nisense::util {
    namespace export *
}

# Raise an error that names the file and line it came from.
proc ::nisense::util::fail_at {file line message} {
    return -code error -errorcode [list NISENSE INPUT $file $line] \
        "$file:$line: $message"
}

# A SPICE number with an engineering suffix (650000u, 1e+06u, 2.5meg).
proc ::nisense::util::spice_number {text} {
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $lower -> mantissa suffix]} {
        return -code error "not a number: $text"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
        set found 0
        foreach {key value} $scales {
            if {[string match $key* $suffix]} {
                set scale $value
                set found 1
                break
            }
        }
        if {!$found} {
            return -code error "unknown suffix in number: $text"
        }
    }
    return [expr {$mantissa * $scale}]
}

# A number written with the fewest digits that read back the same.
proc ::nisense::util::num {value} {
    return [format %.10g $value]
}

# Read a whole file, failing clearly when it is missing; with BINARY its
# bytes as they are.
proc ::nisense::util::slurp {path {binary 0}} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path [expr {$binary ? "rb" : "r"}]]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file through a temporary name and a rename.
proc ::nisense::util::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# A plain finite decimal number, as ngspice prints one.
proc ::nisense::util::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# CPU seconds (user and system) of every child process this one has waited
# for, from /proc/self/stat. ngspice runs are children of the pool, and a
# pipe's close waits for its process, so a difference of two readings is the
# CPU of the runs that ended between them.
proc ::nisense::util::children_cpu {{path /proc/self/stat}} {
    set text [slurp $path]
    set close [string last ")" $text]
    if {$close < 0} {
        return -code error "garbled $path: $text"
    }
    set words [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    # after the name: state is field 3, so cutime (16) and cstime (17) are 13 and 14 here
    lassign [lrange $words 13 14] user system
    if {![string is wide -strict $user] || ![string is wide -strict $system]} {
        return -code error "garbled $path: $text"
    }
    set ticks [exec getconf CLK_TCK]
    return [expr {($user + $system) / double($ticks)}]
}

# "commit HASH" of the HEAD of the tree at ROOT (ours by default), and a
# note when PATHS (all of the tree by default) hold changes to tracked files
# that were not committed, for a report to name the run that made it.
# Untracked files do not count.
proc ::nisense::util::commit_words {{paths {}} {root {}}} {
    if {$root eq ""} {
        set root $::nisense::root
    }
    set commit [exec git -C $root rev-parse --short HEAD]
    set status [exec git -C $root status --porcelain --untracked-files=no -- {*}$paths]
    if {$status ne ""} {
        return "commit $commit, with changes to the work tree that were not committed"
    }
    return "commit $commit"
}

# Run COMMAND with the environment variables of INPUTS set for it alone,
# and give its exit status and output. A command that cannot start is an
# error that names the tool as NAME.
proc ::nisense::util::run_tool {name command inputs} {
    dict for {key value} $inputs {
        set ::env($key) $value
    }
    set status 0
    try {
        if {[catch {exec {*}$command 2>@1} text options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -code error "$name could not run: $text"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $text "" text
        }
    } finally {
        foreach key [dict keys $inputs] {
            unset -nocomplain ::env($key)
        }
    }
    return [list $status $text]
}
