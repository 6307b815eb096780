package ifneeded diobiquad 0.1 [list apply {{dir} {
    foreach file {diobiquad.tcl guard_ring.tcl transmission_gate.tcl differential_pair.tcl capacitor_array.tcl} {
        source [file join $dir $file]
    }
    package provide diobiquad 0.1
}} $dir]
