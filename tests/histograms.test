source [file join [file dirname [info script]] setup.tcl]

# scripts/histograms.py on the small inputs of tests/cases/histograms. In the
# good set every kit figure is 200 ps, so a kit error is (own_ps - 200) / 2 %,
# and the other inputs use round references of 20 to 100 ps likewise.

set python [file join $::root build python bin python]
set script [file join $::root scripts histograms.py]
set inputs [file join $::cases histograms]

# Runs the script on the good set with the given options replaced. The result
# is the exit status, the output and the summary's text ("" when unwritten).
proc histograms {folder args} {
    if {![file executable $::python]} {
        error "build/python is missing: create it with `python3 -m venv build/python\
            && build/python/bin/pip install -r scripts/requirements.txt`"
    }
    set options [dict create \
        --reference [file join $::inputs reference.tt.csv] \
        --signoff-report [file join $::inputs report.json] \
        --liberty [file join $::inputs small_tt.lib] \
        --unseen [file join $::inputs unseen.md] \
        --playback [file join $::inputs playback.tsv] \
        --out [file join $folder plots] \
        --summary [file join $folder summary.md] \
        --run "the test set of histograms.test" \
        --corner tt]
    foreach {option value} $args {
        dict set options $option $value
    }

    # matplotlib keeps its font cache here rather than under HOME
    set ::env(MPLCONFIGDIR) [file join $::root build tests histograms-matplotlib]
    file mkdir $::env(MPLCONFIGDIR)

    set status 0
    if {[catch {exec $::python $::script {*}$options 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "histograms.py did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set summary ""
    set path [file join $folder summary.md]
    if {[file exists $path]} {
        set summary [nisense::util::slurp $path]
    }
    return [list $status $output $summary]
}

# the good set is run once and shared by the cases that read it
proc good_run {} {
    if {![info exists ::good]} {
        set ::good [histograms [scratch histograms-good]]
    }
    return $::good
}

# The table rows of one section of the summary, without the header lines.
proc section_rows {summary title} {
    set rows {}
    set inside 0
    foreach line [split $summary \n] {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## $title"}]
        } elseif {$inside && [string match "| *" $line] && ![string match "| class |*" $line]} {
            lappend rows $line
        }
    }
    return $rows
}

test histograms-good-status {the good set runs and writes its summary} {
    lassign [good_run] status output summary
    list $status $output [expr {$summary ne ""}]
} {0 {} 1}

test histograms-good-kit {kit rows: a value on a bin edge goes to the bin nearer zero, the one just past goes on} {
    join [section_rows [lindex [good_run] 2] "Kit tables"] \n
} [join {
    {| combinational positive_unate rise | 2 | -1.25 | 8.75 | -10.00 | `sky130_fd_sc_hd__buf_1 A-X cell_rise 1,1` | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |}
    {| combinational positive_unate fall | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational negative_unate rise | 8 | 1.00 | 11.00 | 21.00 | `sky130_fd_sc_hd__inv_1 A-Y rise_transition 1,1` | 1 | 1 | 0 | 0 | 1 | 2 | 1 | 0 | 1 | 1 |}
    {| combinational negative_unate fall | 1 | -5.00 | 5.00 | -5.00 | `sky130_fd_sc_hd__inv_1 A-Y cell_fall 0,0` | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational non_unate rise | 1 | 15.00 | 15.00 | 15.00 | `sky130_fd_sc_hd__xor2_1 A-X cell_rise 0,0` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |}
    {| combinational non_unate fall | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| three_state_enable | 1 | -7.50 | 7.50 | -7.50 | `sky130_fd_sc_hd__ebufn_1 TE_B-Z@!A cell_fall 1,0` | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| three_state_disable | 1 | 1.50 | 1.50 | 1.50 | `sky130_fd_sc_hd__ebufn_1 TE_B-Z@!A cell_rise 0,0` | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |}
} \n]

test histograms-good-ngspice {ngspice rows use the first ngspice figure, pass over capacitance and tell enable from disable by table} {
    lassign [good_run] status output summary
    list [string match "*5 delay and slew items of corner tt, 1 of them with a pending note.*" $summary] \
        [join [section_rows $summary "Signoff's ngspice"] \n]
} [list 1 [join {
    {| combinational positive_unate rise | 1 | -3.00 | 3.00 | -3.00 | `sky130_fd_sc_hd__buf_1/tt/delay/A-X/rise` | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational positive_unate fall | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational negative_unate rise | 1 | 10.00 | 10.00 | 10.00 | `sky130_fd_sc_hd__inv_1/tt/slew/A-Y/rise/between` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |}
    {| combinational negative_unate fall | 1 | -1.00 | 1.00 | -1.00 | `sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall` | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational non_unate rise | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational non_unate fall | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| three_state_enable | 1 | 25.00 | 25.00 | 25.00 | `sky130_fd_sc_hd__ebufn_1/tt/delay/TE_B-Z@!A/fall` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |}
    {| three_state_disable | 1 | 20.00 | 20.00 | 20.00 | `sky130_fd_sc_hd__ebufn_1/tt/delay/TE_B-Z@!A/rise` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |}
} \n]]

test histograms-good-unseen {unseen rows turn the input edge into the output edge by the sense} {
    join [section_rows [lindex [good_run] 2] "Unseen points"] \n
} [join {
    {| combinational positive_unate rise | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational positive_unate fall | 2 | 10.00 | 10.00 | 20.00 | `sky130_fd_sc_hd__buf_1 A-X fall input, centre of cell 0,0, transition` | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 |}
    {| combinational negative_unate rise | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational negative_unate fall | 2 | 0.50 | 4.50 | 5.00 | `sky130_fd_sc_hd__inv_1 A-Y rise input, centre of cell 0,0, delay` | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 |}
    {| combinational non_unate rise | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| combinational non_unate fall | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
    {| three_state_enable | 2 | 2.50 | 7.50 | 10.00 | `sky130_fd_sc_hd__ebufn_1 TE_B-Z@A~three_state_enable fall input, centre of cell 0,0, delay` | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 |}
    {| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |}
} \n]

test histograms-good-playback {playback rows are split by way} {
    set summary [lindex [good_run] 2]
    set empty {^\| [^|]* \| 0 \|}
    list [lsearch -all -inline -not -regexp [section_rows $summary "Playback, sampled"] $empty] \
        [lsearch -all -inline -not -regexp [section_rows $summary "Playback, chain"] $empty]
} [list [list \
    {| combinational negative_unate rise | 2 | -1.00 | 2.00 | -3.00 | `sky130_fd_sc_hd__inv_1 A-Y rise_transition 0,1 transition` | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |}] [list \
    {| combinational positive_unate fall | 1 | 12.50 | 12.50 | 12.50 | `sky130_fd_sc_hd__buf_1 A-X fall_transition 1,1 delay` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |} \
    {| three_state_enable | 1 | -0.50 | 0.50 | -0.50 | `sky130_fd_sc_hd__ebufn_1 TE_B-Z@!A fall_transition 0,0 transition` | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |}]]

test histograms-good-words {the summary names the run and the command that wrote it} {
    set summary [lindex [good_run] 2]
    list [string match "*from the run the test set of histograms.test,*" $summary] \
        [string match "*`scripts/histograms.py --reference *reference.tt.csv *` wrote this page.*" $summary]
} {1 1}

test histograms-good-plots {one PNG histogram a source} {
    good_run
    set found {}
    foreach name {kit ngspice unseen playback_sampled playback_chain} {
        set path [file join $::root build tests histograms-good plots ${name}_tt.png]
        set channel [open $path rb]
        set magic [read $channel 8]
        close $channel
        lappend found [expr {$magic eq "\x89PNG\r\n\x1a\n"}]
    }
    set found
} {1 1 1 1 1}

test histograms-worst-first {the larger error is the worst when it comes first} {
    set folder [scratch histograms-worst-first]
    lassign [histograms $folder --reference [file join $inputs worst_first.tt.csv]] status output summary
    list $status [lsearch -inline [section_rows $summary "Kit tables"] "| combinational positive_unate fall |*"]
} {0 {| combinational positive_unate fall | 2 | -2.00 | 10.00 | -12.00 | `sky130_fd_sc_hd__buf_1 A-X cell_fall 0,0` | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |}}

test histograms-worst-last {the larger error is the worst when it comes last} {
    set folder [scratch histograms-worst-last]
    lassign [histograms $folder --reference [file join $inputs worst_last.tt.csv]] status output summary
    list $status [lsearch -inline [section_rows $summary "Kit tables"] "| combinational positive_unate fall |*"]
} {0 {| combinational positive_unate fall | 2 | -2.00 | 10.00 | -12.00 | `sky130_fd_sc_hd__buf_1 A-X cell_fall 0,0` | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |}}

# Each of these inputs is broken in one way. The run must fail, name the file
# and the line or item, and write no summary.
proc broken {case option name} {
    set folder [scratch $case]
    set path [file join $::inputs $name]
    lassign [histograms $folder $option $path] status output summary
    list [expr {$status != 0}] [string map [list $path FILE] [string trim $output]] $summary
}

test histograms-missing-file {a missing input file fails} {
    broken histograms-missing-file --reference absent.tt.csv
} {1 {histograms: FILE: no such file} {}}

test histograms-no-arcs {a report without the arcs check fails} {
    broken histograms-no-arcs --signoff-report report_no_arcs.json
} {1 {histograms: FILE: has no arcs check (checks.arcs.items)} {}}

test histograms-unseen-no-table {an unseen report without its points table fails} {
    lassign [broken histograms-unseen-no-table --unseen unseen_no_table.md] failed output summary
    list $failed [string match "histograms: FILE: has no table with the header | cell | arc | edge |*" $output] $summary
} {1 1 {}}

test histograms-unseen-non-unate {a non_unate arc in the unseen report fails rather than guess its output edge} {
    broken histograms-unseen-non-unate --unseen unseen_non_unate.md
} {1 {histograms: FILE:12: arc A-X is non_unate, so its input edge does not give the output edge} {}}

test histograms-playback-garbled {a playback row with a word for a number fails at its line} {
    broken histograms-playback-garbled --playback playback_garbled.tsv
} {1 {histograms: FILE:3: error_pct 'abc' is not a number} {}}

test histograms-playback-no-header {a playback file without its header fails} {
    lassign [broken histograms-playback-no-header --playback playback_no_header.tsv] failed output summary
    list $failed [string match "histograms: FILE:1: the header is not cell arc *" $output] $summary
} {1 1 {}}

test histograms-reference-columns {a kit row short of a column fails at its line} {
    broken histograms-reference-columns --reference reference_columns.tt.csv
} {1 {histograms: FILE:3: has 6 columns, not 7} {}}

test histograms-kit-zero {a kit figure of zero gives no percent and fails} {
    broken histograms-kit-zero --reference kit_zero.tt.csv
} {1 {histograms: FILE:3: the reference is zero, so the error has no percent} {}}

test histograms-liberty-garbled {a Liberty that does not parse fails at its line} {
    lassign [broken histograms-liberty-garbled --liberty garbled_tt.lib] failed output summary
    list $failed [string match "histograms: FILE:7: does not parse as Liberty *" $output] $summary
} {1 1 {}}

cleanupTests
