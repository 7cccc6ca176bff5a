source [file join [file dirname [info script]] setup.tcl]

# Timed paths: the judge, the SPEF writer, the readers of OpenSTA's reports
# and ngspice's points, the deck and the SDF read back.

set settings {bound_pct 10}

proc path {chain edge sta ngspice} {
    dict create chain $chain edge $edge sta [expr {$sta * 1e-12}] ngspice [expr {$ngspice * 1e-12}] stages {}
}

proc verdict {result} {
    list [dict get $result passed] [dict get $result misses] [llength [dict get $result problems]]
}

# judge

test paths-judge-inside "a path 9.99% off either way passes" -body {
    verdict [nisense::paths::judge [list [path a rise 1099.9 1000] [path a fall 900.1 1000]] {} $settings]
} -result {1 0 0}

test paths-judge-outside "a path 10.01% off either way fails" -body {
    list [verdict [nisense::paths::judge [list [path a rise 1100.1 1000]] {} $settings]] \
        [verdict [nisense::paths::judge [list [path a fall 899.9 1000]] {} $settings]]
} -result {{0 1 0} {0 1 0}}

test paths-judge-worst "the worst path is the one furthest off, in both orders" -body {
    set small [path small rise 1030 1000]
    set large [path large fall 940 1000]
    list [dict get [nisense::paths::judge [list $small $large] {} $settings] worst chain] \
        [dict get [nisense::paths::judge [list $large $small] {} $settings] worst chain] \
        [format %.2f [dict get [nisense::paths::judge [list $large $small] {} $settings] worst share]]
} -result {large large 0.60}

test paths-judge-problems "a problem, no ngspice delay or no path at all fails" -body {
    list [verdict [nisense::paths::judge [list [path a rise 1000 1000]] {{a deck failed}} $settings]] \
        [verdict [nisense::paths::judge [list [path a rise 1000 0]] {} $settings]] \
        [verdict [nisense::paths::judge {} {} $settings]]
} -result {{0 0 1} {0 0 2} {0 0 1}}

test paths-judge-no-settings "a check whose settings could not be read fails on its problem alone" -body {
    verdict [nisense::paths::judge {} {{the check cannot be set up: config/paths.tcl has no chains}} {}]
} -result {0 0 2}

test paths-settings "settings without a key or with a bad bound or slew fail" -body {
    set good {bound_pct 10 sdf_digits 6 power VPWR ground VGND
        chains {c {verilog c.v input in output out slew_ps 100 wire_ff {n1 1}}}}
    set results [list [dict size [nisense::paths::check_settings $good]]]
    foreach bad [list [dict remove $good bound_pct] [dict replace $good bound_pct 0] \
            [dict replace $good sdf_digits 0] [dict replace $good chains {}] \
            [dict replace $good chains {c {verilog c.v input in output out slew_ps -1 wire_ff {}}}] \
            [dict replace $good chains {c {verilog c.v input in output out wire_ff {}}}]] {
        lappend results [catch {nisense::paths::check_settings $bad}]
    }
    set results
} -result {5 1 1 1 1 1 1}

# SPEF

set nets {
    in {pins {{u1/A input}} ports {{in input}}}
    n1 {pins {{u2/A input} {u1/Y output}} ports {}}
    zero_ {pins {{u2/B input}} ports {}}
    out {pins {{u2/Y output}} ports {{out output}}}
}

test paths-spef-nets "each driven net has its lumped capacitance at the driver and a resistor to each load" -body {
    set text [nisense::paths::spef_text small $nets {in 1 n1 3.5 out 7}]
    list [regexp -all {\*D_NET} $text] \
        [regexp {\*D_NET n1 3.5\n\*CONN\n\*I u1:Y O\n\*I u2:A I\n\*CAP\n1 u1:Y 3.5\n\*RES\n1 u1:Y u2:A 0.1\n\*END} $text] \
        [regexp {\*D_NET in 1\n\*CONN\n\*P in I\n\*I u1:A I\n\*CAP\n1 in 1\n} $text] \
        [regexp {\*RES\n1 u2:Y out 0.1\n} $text] \
        [regexp {zero_} $text] [regexp {\*PORTS\nin I\nout O\n} $text]
} -result {3 1 1 1 0 1}

test paths-spef-missing "a driven net without a capacitance fails, naming it" -body {
    list [catch {nisense::paths::spef_text small $nets {in 1 out 7}} message] $message
} -result {1 {net n1 of small has no wire capacitance}}

test paths-spef-bad "a capacitance of an unknown net, a negative one and two drivers fail" -body {
    set two [dict replace $nets n1 {pins {{u2/A input} {u1/Y output} {u3/Y output}} ports {}}]
    list [catch {nisense::paths::spef_text small $nets {in 1 n1 3 out 7 n9 1}}] \
        [catch {nisense::paths::spef_text small $nets {in 1 n1 -3 out 7}}] \
        [catch {nisense::paths::spef_text small $nets {in 1 n1 x out 7}}] \
        [catch {nisense::paths::spef_text small $two {in 1 n1 3 out 7}}]
} -result {1 1 1 1}

test paths-nets-read "the nets step's lines are read, and a stray line or a missing end fails" -body {
    set text "paths net n1\npaths pin u1/Y output\npaths pin u2/A input\npaths net out\npaths port out output\npaths end\n"
    list [nisense::paths::read_nets $text] \
        [catch {nisense::paths::read_nets "paths net n1\npaths pin u1/Y output\n"}] \
        [catch {nisense::paths::read_nets "paths net n1\nWarning: something\npaths end\n"}] \
        [catch {nisense::paths::read_nets "paths pin u1/Y output\npaths end\n"}]
} -result {{n1 {pins {{u1/Y output} {u2/A input}} ports {}} out {pins {} ports {{out output}}}} 1 1 1}

# OpenSTA on the written SPEF, with the sample library: the driver's load
# in the report is the wire capacitance plus the pin capacitance it drives,
# and ebufn_8's own Z capacitance at the end
test paths-spef-opensta "OpenSTA reads the written SPEF with no warning and adds each wire to the pin loads" -body {
    set folder [scratch paths-spef]
    set library [file join $::root liberty sample_tt.lib]
    set chain [dict create library $library verilog [file join $::cases paths_spef.v] top paths_spef \
        input in output out folder $folder]
    set nets [nisense::paths::read_nets [nisense::paths::sta_step nets $chain]]
    set spef [file join $folder paths_spef.spef]
    nisense::util::write_file $spef [nisense::paths::spef_text paths_spef $nets {in 1 n1 3 n2 2 out 7}]
    set blocks [nisense::paths::kit_blocks [dict get [nisense::config::kit] spice] \
        {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__ebufn_8}]
    nisense::util::write_file [file join $folder stubs.sp] [nisense::paths::stub_text $blocks]
    nisense::util::write_file [file join $folder models.sp] "* no models\n"
    set chain [dict merge $chain [dict create spef $spef slew 0.1 subckts [file join $folder stubs.sp] \
        models [file join $folder models.sp] power VPWR ground VGND sdf_digits 6]]
    set reports [nisense::paths::read_reports [nisense::paths::sta_step time $chain]]
    set nand [nisense::zgate::pin_capacitances $library sky130_fd_sc_hd__nand2_1 A]
    set ebuf [nisense::zgate::pin_capacitances $library sky130_fd_sc_hd__ebufn_8 A]
    set z [nisense::zgate::pin_capacitances $library sky130_fd_sc_hd__ebufn_8 Z]
    set pins [dict get $reports rise pins]
    set caps {}
    foreach pin $pins {
        dict set caps [dict get $pin pin] [dict get $pin cap]
    }
    list [expr {abs([dict get $caps u1/Y] - 0.003 - [dict get $nand fall_capacitance]) < 2e-6}] \
        [expr {abs([dict get $caps u2/Y] - 0.002 - [dict get $ebuf rise_capacitance]) < 2e-6}] \
        [expr {abs([dict get $caps u3/Z] - 0.007 - [dict get $z rise_capacitance]) < 2e-6}] \
        [file exists [file join $folder rise_1.sp]] [file exists [file join $folder chain.sdf]]
} -result {1 1 1 1 1}

# report_checks

test paths-report-read "a report is read pin by pin, with the arrival at its end" -body {
    set reports [nisense::paths::read_reports [nisense::util::slurp [file join $::cases paths_report.txt]]]
    set rise [dict get $reports rise]
    set third [lindex [dict get $rise pins] 2]
    list [dict get $rise arrival] [llength [dict get $rise pins]] [dict get $third pin] [dict get $third edge] \
        [dict get $third time] [dict get $third slew] [dict get $third cap] [dict get [lindex [dict get $rise pins] end] cap] \
        [dict get $reports fall arrival]
} -result {0.465984 7 u2/Y rise 0.127814 0.072169 0.006041 {} 0.875339}

test paths-report-bad "a garbled line, a missing arrival or a missing edge fails" -body {
    set text [nisense::util::slurp [file join $::cases paths_report.txt]]
    list [catch {nisense::paths::read_reports [string map {"v u1/Y" "v u1/Y junk"} $text]}] \
        [catch {nisense::paths::read_reports [regsub -all {\n[ 0-9.]+data arrival time} $text ""]}] \
        [catch {nisense::paths::read_reports [string map {"paths edge fall" ""} $text]}] \
        [catch {nisense::paths::read_reports ""}]
} -result {1 1 1 1}

# the kit's subcircuits and the deck

test paths-kit-blocks "the kit's inv_1 is copied verbatim, and a cell the kit lacks fails" -body {
    set spice [dict get [nisense::config::kit] spice]
    set blocks [nisense::paths::kit_blocks $spice sky130_fd_sc_hd__inv_1]
    set block [dict get $blocks sky130_fd_sc_hd__inv_1 block]
    list [dict get $blocks sky130_fd_sc_hd__inv_1 header] [regexp -all -line {^X} $block] \
        [string match *.ends\n $block] [nisense::paths::stub_text $blocks] \
        [catch {nisense::paths::kit_blocks $spice sky130_fd_sc_hd__nokit_1}]
} -result {{.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y} 2 1 {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
} 1}

set opensta_deck {* Path from in ^ to out v
.include "/x/models.sp"
.include "rise_1.subckt"
.tran 1e-13 5e-10

.print tran v(in) v(u1/Y) v(out)
xstage1 in u1/A stage1
.end
}
set blocks {sky130_fd_sc_hd__inv_1 {header {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y} block {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
}}}
set subckt {path /y/rise_1.subckt text {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
}}

test paths-deck "the deck puts the models and the kit's bodies in place, drops the print and runs twice as long" -body {
    set deck [nisense::paths::deck_text "t, input rise" $opensta_deck /x/models.sp ".lib m tt\n.temp 25\n" \
        $subckt $blocks "meas tran p0d when v(in)=0.9 rise=1"]
    list [regexp {\n\* Path from in \^ to out v\n\* models\n\.lib m tt\n\.temp 25\n\.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND} $deck] \
        [regexp {\.print} $deck] [regexp -line {^tran 1e-13 1e-09$} $deck] [regexp -all -line {^\.end$} $deck] \
        [regexp {^\* nisense timed path: t, input rise\n} $deck]
} -result {1 0 1 1 1}

test paths-deck-bad "an unknown include, other pins, no .tran or no .end fails" -body {
    set other [dict replace $subckt text ".subckt sky130_fd_sc_hd__inv_1 Y A VGND VNB VPB VPWR\n.ends\n"]
    list [catch {nisense::paths::deck_text t [string map {/x/models.sp /x/other.sp} $opensta_deck] /x/models.sp "" $subckt $blocks ""}] \
        [catch {nisense::paths::deck_text t $opensta_deck /x/models.sp "" $other $blocks ""} message] $message \
        [catch {nisense::paths::deck_text t [string map {".tran 1e-13 5e-10" ""} $opensta_deck] /x/models.sp "" $subckt $blocks ""}] \
        [catch {nisense::paths::deck_text t [string map {".end\n" ""} $opensta_deck] /x/models.sp "" $subckt $blocks ""}]
} -result {1 1 {OpenSTA copied the pins of sky130_fd_sc_hd__inv_1 as ".subckt sky130_fd_sc_hd__inv_1 Y A VGND VNB VPB VPWR"} 1 1}

# measurement

set header {operating_conditions {voltage 1.8} input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 0.5 time_scale 1e-9}

test paths-measures "each node is measured on its own edge at the delay and slew thresholds" -body {
    set nodes [list {node in edge rise role input} {node u1/Y edge fall role stage}]
    split [nisense::paths::measures $nodes $header] \n
} -result {{meas tran p0d when v(in)=0.9 rise=1} {meas tran p0l when v(in)=0.36 rise=1} {meas tran p0h when v(in)=1.44 rise=1} {echo nisense point 0 0 $&p0d $&p0l $&p0h} {meas tran p1d when v(u1/Y)=0.9 fall=1} {meas tran p1l when v(u1/Y)=0.36 fall=1} {meas tran p1h when v(u1/Y)=1.44 fall=1} {echo nisense point 1 0 $&p1d $&p1l $&p1h}}

test paths-points "point lines are read, and a missing or garbled one fails" -body {
    set log "nisense point 0 0 1e-10 5e-11 1.5e-10\nnisense point 1 0 2e-10 2.5e-10 1.6e-10\n"
    list [nisense::paths::read_points $log 2] [catch {nisense::paths::read_points $log 3}] \
        [catch {nisense::paths::read_points "nisense point 0 0 1e-10 \$&p0l 1e-10\n" 1}]
} -result {{0 {delay 1e-10 lower 5e-11 upper 1.5e-10} 1 {delay 2e-10 lower 2.5e-10 upper 1.6e-10}} 1 1}

# by hand: the input crosses 50% at 100 ps, u1/Y at 150 ps and out at 230
# ps; u1/Y falls through 80% at 140 ps and 20% at 160 ps, a 20 ps window
# that is 40 ps of library slew at a derate of 0.5
test paths-row "stage delays, slews and the whole path, by hand" -body {
    set nodes [list {node in edge rise role input stage {} cell {}} \
        {node u1/Y edge fall role stage stage u1 cell inv} {node out edge rise role output stage {} cell {}}]
    set points {0 {delay 1e-10 lower 7e-11 upper 1.3e-10} 1 {delay 1.5e-10 lower 1.6e-10 upper 1.4e-10}
        2 {delay 2.3e-10 lower 2.2e-10 upper 2.4e-10}}
    set report {pins {{pin in time 0 slew 0.1} {pin u1/Y time 0.052 slew 0.041} {pin out time 0.128 slew 0.03}} arrival 0.128}
    set row [nisense::paths::path_row c rise $report $nodes $points $header]
    set stage [lindex [dict get $row stages] 0]
    list [format %.1f [expr {[dict get $row ngspice] * 1e12}]] [format %.1f [expr {[dict get $row sta] * 1e12}]] \
        [format %.1f [expr {[dict get $stage ngspice_delay] * 1e12}]] [format %.1f [expr {[dict get $stage sta_delay] * 1e12}]] \
        [format %.1f [expr {[dict get $stage ngspice_slew] * 1e12}]] [format %.1f [expr {[dict get $stage sta_slew] * 1e12}]]
} -result {130.0 128.0 50.0 52.0 40.0 41.0}

# SDF read back

test paths-sdf-rounding "an arrival read back just inside rounding passes and just outside fails" -body {
    set before {rise {pins {a b c} arrival 0.500000} fall {pins {a b c} arrival 0.600000}}
    # five halves of 1e-6 ns for three pins and two printed arrivals
    set inside {rise {pins {a b c} arrival 0.5000024} fall {pins {a b c} arrival 0.5999976}}
    set outside {rise {pins {a b c} arrival 0.5000026} fall {pins {a b c} arrival 0.5999974}}
    set results {}
    foreach after [list $inside $outside] {
        foreach row [nisense::paths::sdf_rows c $before $after 6] {
            lappend results [dict get $row passed]
        }
    }
    set results
} -result {1 1 0 0}

cleanupTests
