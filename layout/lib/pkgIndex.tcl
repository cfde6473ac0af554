package ifneeded kohma 0.1 [list apply {{dir} {
    foreach file {kohma.tcl rules.tcl mos.tcl ring.tcl cap.tcl switch.tcl netlist.tcl route.tcl gencell.tcl branch.tcl integrator.tcl resonator.tcl} {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide kohma 0.1
}} $dir]
