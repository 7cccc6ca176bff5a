package ifneeded nisense 0.1 [list apply {{dir} {
    foreach file {
        util config netlist stages switch logic arcs libread header lef
        grids deck measure pool liberty ecsm lookup characterise unseen refine findings models squarelaw devicefit rank
        shift steps bench maxcap committed zgate playback paths map
    } {
        source [file join $dir $file.tcl]
    }
    package provide nisense 0.1
}} $dir]
