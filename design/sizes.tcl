# device sizes in um, followed by the hand netlists in netlist/ and the
# layout scripts in layout/
#
# A netlist device named X<group>_<index> takes w and l from <group> of its
# cell. fingers is the number of drawn segments of one device; the netlist
# repeats the device line once for each segment.
set sizes {
    transmission_gate_demo {
        switch   {w 1.0 l 0.5 fingers 1}
        inverter {w 1.0 l 0.5 fingers 1}
    }
    differential_pair_demo {
        pair {w 1.0 l 4.0 fingers 2}
        load {w 1.0 l 4.0 fingers 2}
    }
    guard_ring_demo {
        substrate {w 1.0 l 1.0 fingers 1}
        well      {w 1.0 l 1.0 fingers 1}
        isolated  {w 1.0 l 1.0 fingers 1}
    }
    buffer {
        pair      {w 0.75 l 8.5 fingers 1}
        load      {w 0.75 l 8.5 fingers 1}
        tail      {w 4.0 l 4.0 fingers 13}
        reference {w 4.0 l 4.0 fingers 1}
    }
    clock_ring {
        input {w 0.42 l 4.0 fingers 1}
        logic {w 0.42 l 0.5 fingers 1}
    }
    ring_flip_flop {
        logic {w 0.42 l 0.5 fingers 1}
    }
    ring_delay {
        delayn {w 0.42 l 20.0 fingers 1}
        delayp {w 0.42 l 12.0 fingers 1}
        square {w 0.42 l 9.0 fingers 1}
        logic  {w 0.42 l 0.5 fingers 1}
    }
    ring_nor {
        logic {w 0.42 l 0.5 fingers 1}
    }
    ring_nand {
        logic {w 0.42 l 0.5 fingers 1}
    }
    ring_aoi {
        logic {w 0.42 l 0.5 fingers 1}
    }
    biquad_core {
        switch {w 1.0 l 0.5 fingers 1}
    }
}

# MIM units of the filter core, sky130_fd_pr__cap_mim_m3_1 of side w by l.
# count holds the units of each capacitor of one half; ci2 and ci4 sit
# between the halves, are counted once and are split into two halves of
# opposite orientation.
set capacitors {
    unit  {w 6.28 l 6.28}
    count {cs1 6 cs2 5 cs3 4 hold 4 ci1 8 ci3 22 ci2 12 ci4 2}
}

# the demonstration array holds the core's capacitors in the same units
dict set sizes capacitor_array_demo unit [dict merge [dict get $capacitors unit] {fingers 1}]

# the core's units: both halves of the per-half capacitors, and the
# capacitors between the halves once
dict for {name count} [dict get $capacitors count] {
    if {$name ni {ci2 ci4}} {
        set count [expr {2 * $count}]
    }
    dict set sizes biquad_core $name [dict merge [dict get $capacitors unit] [list fingers 1 count $count]]
}
