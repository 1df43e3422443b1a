package ifneeded drova 0.1 [list apply {{dir} {
    foreach file {rules common guard_ring mos_row pair_cc mirror res_array pnp_array mim_array} {
        source [file join $dir $file.tcl]
    }
    package provide drova 0.1
}} $dir]
