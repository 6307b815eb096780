# capacitor arrays drawn and signed off for DRC and LVS: the set that once
# gave one site to two capacitors, and two sets of the placement sweep that
# did the same, one without dummy rings and one with two
set array_cases {
    capacitor_array_odd_even {
        rings 1
        capacitors {{c1 3 T1 VSS} {c2 8 T2 VSS}}
    }
    capacitor_array_no_rings {
        rings 0
        capacitors {{d1 4 {P1 N1}} {c2 12 T2 L2} {c3 9 T3 VSS}}
    }
    capacitor_array_two_rings {
        rings 2
        capacitors {{c1 13 T1 VSS} {c2 10 T2 L2} {d3 6 {P3 N3}}}
    }
}
set array_unit {w 6.28 l 6.28}
