# report_dcalc of instance u1 at each point of a list, for nisense zgate.

foreach name {NISENSE_ZGATE_LIBERTY NISENSE_ZGATE_VERILOG NISENSE_ZGATE_TOP NISENSE_ZGATE_POINTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "Error: $name is not set"
        exit 1
    }
}

read_liberty $::env(NISENSE_ZGATE_LIBERTY)
read_verilog $::env(NISENSE_ZGATE_VERILOG)
link_design $::env(NISENSE_ZGATE_TOP)

set channel [open $::env(NISENSE_ZGATE_POINTS) r]
set lines [split [read $channel] \n]
close $channel

# A line a point: its name, the input port and pin of u1, the output port
# and pin, the input slew and the load outside the pin (the library's
# units). Each report follows a marker line with the point's name.
foreach line $lines {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign $line name port pin output_port output_pin slew load
    set_input_transition $slew [get_ports $port]
    set_load $load [get_ports $output_port]
    puts "zgate point $name"
    report_dcalc -from u1/$pin -to u1/$output_pin -digits 6
}
puts "zgate end"
