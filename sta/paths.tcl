# One chain of nisense paths, in the step that NISENSE_PATHS_STEP names.

proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "Error: $name is not set"
        exit 1
    }
    return $::env($name)
}

set step [required NISENSE_PATHS_STEP]
if {$step ni {nets time sdf}} {
    puts "Error: unknown step $step"
    exit 1
}
read_liberty [required NISENSE_PATHS_LIBERTY]
read_verilog [required NISENSE_PATHS_VERILOG]
link_design [required NISENSE_PATHS_TOP]
set input [required NISENSE_PATHS_INPUT]
set output [required NISENSE_PATHS_OUTPUT]
set folder [required NISENSE_PATHS_FOLDER]

# connectivity, for the SPEF
if {$step eq "nets"} {
    foreach net [get_nets *] {
        puts "paths net [get_full_name $net]"
        foreach pin [get_pins -of_objects $net] {
            puts "paths pin [get_full_name $pin] [get_property $pin direction]"
        }
        foreach port [get_ports -of_objects $net] {
            puts "paths port [get_full_name $port] [get_property $port direction]"
        }
    }
    puts "paths end"
    exit 0
}

if {$step eq "time"} {
    read_spef [required NISENSE_PATHS_SPEF]
} else {
    read_sdf [file join $folder chain.sdf]
}
set_input_transition [required NISENSE_PATHS_SLEW] [get_ports $input]

foreach edge {rise fall} {
    puts "paths edge $edge"
    report_checks -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output] \
        -format full -fields {slew capacitance} -digits 6
    if {$step eq "time"} {
        write_path_spice -path_args [list -unconstrained -${edge}_from $input -to $output] \
            -spice_file [file join $folder $edge] \
            -lib_subckt_file [required NISENSE_PATHS_SUBCKTS] \
            -model_file [required NISENSE_PATHS_MODELS] \
            -power [required NISENSE_PATHS_POWER] -ground [required NISENSE_PATHS_GROUND] \
            -simulator ngspice
    }
}
if {$step eq "time"} {
    write_sdf -digits [required NISENSE_PATHS_SDF_DIGITS] -no_timestamp -no_version \
        [file join $folder chain.sdf]
}
puts "paths end"
