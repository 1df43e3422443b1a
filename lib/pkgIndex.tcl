package ifneeded drova 0.1 [list apply {{dir} {
    foreach file {rules common guard_ring mos_row pair_cc mirror res_array} {
        set path [file join $dir $file.tcl]
        if {[file exists $path]} { source $path }
    }
    package provide drova 0.1
}} $dir]
