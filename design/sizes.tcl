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
    buffer {
        pair      {w 0.6 l 16.0 fingers 2}
        load      {w 0.6 l 16.0 fingers 2}
        tail      {w 4.0 l 4.0 fingers 12}
        reference {w 4.0 l 4.0 fingers 1}
    }
}
