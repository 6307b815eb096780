namespace eval diobiquad::pair {
    variable shapes {}

    # gate contact centre beyond the gate edge, from the kit's device generator
    variable poly_contact {nfet 0.275 pfet 0.32}

    # ring centre line beyond the gate edge on the gate contact side
    variable ring_reach {nfet 0.75 pfet 0.8}

    # ring centre line beyond the last contact centre
    variable ring_side 0.7
    variable ring_side_pads 0.95

    # p+ ring centre lines across an n-well strip, p+ ring centre line to
    # the p-well edge
    variable well_gap 1.43
    variable pwell_reach 0.295

    # p+ ring to n+ ring centre lines (diff/tap.20)
    variable ntap_gap 1.07
}

proc diobiquad::pair::rect {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list paint $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc diobiquad::pair::hole {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list erase $layer $x1 $y1 $x2 $y2]
}

# one segment, placed by its gate: x centre, bottom edge, contact side
proc diobiquad::pair::segment {kind w l x bottom side instance} {
    variable shapes
    lappend shapes [list device $kind $w $l $x $bottom $side $instance]
}

proc diobiquad::pair::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via1 with metal1 and metal2 stretched vertically for the directional surround
proc diobiquad::pair::via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# tap ring on the centre-line rectangle, kind p (mvpsd) or n (mvnsd)
proc diobiquad::pair::ring {kind x1 y1 x2 y2} {
    variable shapes
    foreach shape [diobiquad::ring::tap $kind $x1 $y1 $x2 $y2] {
        lappend shapes [list paint {*}$shape]
    }
}

# metal1 rail on one horizontal side of a ring, tied to it through mcon
proc diobiquad::pair::ring_rail {x1 x2 y} {
    variable shapes
    set rail [diobiquad::ring::rail horizontal $x1 $x2 $y]
    foreach shape $rail {
        lappend shapes [list paint {*}$shape]
    }
    return [lrange [lindex $rail 0] 1 4]
}

# A row of segments sharing diffusion, centred on x = centre. sides holds
# the gate contact side of every segment (top or bottom). Returns the
# contact centres.
proc diobiquad::pair::row {kind w l centre bottom sides prefix} {
    set pitch [expr {$l + 0.29}]
    set count [llength $sides]
    set first [expr {$centre - $count * $pitch / 2.0}]
    set contacts {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend contacts [expr {$first + $k * $pitch}]
    }
    set index 0
    foreach side $sides {
        set x [expr {$first + ($index + 0.5) * $pitch}]
        incr index
        segment $kind $w $l $x $bottom $side ${prefix}_$index
    }
    return $contacts
}

# li bar over the gate contacts on one side of a row
proc diobiquad::pair::bar {kind w bottom side x1 x2} {
    variable poly_contact
    set reach [dict get $poly_contact $kind]
    if {$side eq "top"} {
        set y [expr {$bottom + $w + $reach}]
    } else {
        set y [expr {$bottom - $reach}]
    }
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    return $y
}

# metal1 rail laid over a gate bar, clear of the contact metal
proc diobiquad::pair::bar_rail {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.135}] $x2 [expr {$y + 0.135}]
    return [list $x1 [expr {$y - 0.135}] $x2 [expr {$y + 0.135}]]
}

# vertical metal1 strap
proc diobiquad::pair::strap {x from to {half 0.115}} {
    rect m1 [expr {$x - $half}] $from [expr {$x + $half}] $to
}

proc diobiquad::pair::bounds {} {
    variable shapes
    set box {}
    foreach shape $shapes {
        if {[lindex $shape 0] ne "paint"} continue
        lassign $shape - - x1 y1 x2 y2
        if {$box eq ""} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box a1 b1 a2 b2
            set box [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
        }
    }
    return $box
}

proc diobiquad::pair::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc diobiquad::pair::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Make one gencell per device kind and size, then return the child
# coordinates of its gate centre and gate bottom edge. The pfet cell carries
# its own n-well, 0.31 um below the gate.
proc diobiquad::pair::device_cell {kind w l instance} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $instance \
        w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    getcell $cell child 0 0 parent 0 0
    lassign [diobiquad::box_um] x1 y1 x2 y2
    delete
    set below [expr {$kind eq "pfet" ? 0.31 : 0.13}]
    return [list $cell [expr {($x1 + $x2) / 2.0}] [expr {$y1 + $below}]]
}

proc diobiquad::pair::render {dx dy prefix} {
    variable shapes
    set cells [dict create]
    foreach shape $shapes {
        switch -- [lindex $shape 0] {
            paint {
                lassign $shape - layer x1 y1 x2 y2
                diobiquad::paint_box $layer [list [diobiquad::snap [expr {$x1 + $dx}]] \
                    [diobiquad::snap [expr {$y1 + $dy}]] [diobiquad::snap [expr {$x2 + $dx}]] \
                    [diobiquad::snap [expr {$y2 + $dy}]]]
            }
            erase {
                lassign $shape - layer x1 y1 x2 y2
                diobiquad::set_box [list [diobiquad::snap [expr {$x1 + $dx}]] \
                    [diobiquad::snap [expr {$y1 + $dy}]] [diobiquad::snap [expr {$x2 + $dx}]] \
                    [diobiquad::snap [expr {$y2 + $dy}]]]
                erase $layer
            }
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ne "device"} continue
        lassign $shape - kind w l x bottom side instance
        set key [list $kind $w $l]
        if {![dict exists $cells $key]} {
            dict set cells $key [device_cell $kind $w $l ${prefix}_[dict size $cells]_cell]
        }
        lassign [dict get $cells $key] cell cx cy
        set cx [diobiquad::snap $cx]
        set cy [diobiquad::snap $cy]
        set px [diobiquad::snap [expr {$x + $dx}]]
        set py [diobiquad::snap [expr {$bottom + $dy}]]
        box 0 0 0 0
        if {$side eq "top"} {
            getcell $cell child ${cx}um ${cy}um parent ${px}um ${py}um
        } else {
            set top [diobiquad::snap [expr {$cy + $w}]]
            getcell $cell v child ${cx}um ${top}um parent ${px}um ${py}um
        }
        identify $instance
    }
    select clear
}

proc diobiquad::pair::check_pitch {caller option value low high} {
    set steps [expr {$value / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$caller: parameter -$option is \"$value\", accepted: multiples of 0.01 um from $low to $high"
    }
}

proc diobiquad::differential_pair {args} {
    set caller diobiquad::differential_pair
    set spec {
        {name text pair {}}
        {origin point {0 0} {}}
        {w real {} {0.42 20}}
        {l real {} {0.5 20}}
        {fingers enum 2 {1 2 4 6 8}}
        {load_type enum nfet {nfet pfet}}
        {load_w real {} {0.42 20}}
        {load_l real {} {0.5 20}}
        {load_fingers enum 2 {1 2 4 6 8}}
        {load_wiring enum diodes {mirror diodes}}
        {isolation bool true {}}
    }
    set p [diobiquad::options $caller $spec $args]
    dict with p {}

    # cross checks
    diobiquad::pair::check_pitch $caller w $w 0.42 20
    diobiquad::pair::check_pitch $caller l $l 0.5 20
    diobiquad::pair::check_pitch $caller load_w $load_w 0.42 20
    diobiquad::pair::check_pitch $caller load_l $load_l 0.5 20
    if {$load_type eq "nfet" && $load_wiring ne "diodes"} {
        error "$caller: parameter -load_wiring is \"$load_wiring\", accepted with -load_type nfet: diodes"
    }
    set isolated [string is true $isolation]
    if {$load_type eq "nfet" && !$isolated} {
        error "$caller: parameter -isolation is \"$isolation\", accepted with -load_type nfet: true"
    }
    if {[instance list exists ${name}_pair_1] ne ""} {
        error "$caller: parameter -name is \"$name\", but the edit cell already holds an instance ${name}_pair_1"
    }

    namespace upvar ::diobiquad::pair shapes shapes ring_reach ring_reach \
        ring_side ring_side ring_side_pads ring_side_pads well_gap well_gap \
        pwell_reach pwell_reach ntap_gap ntap_gap
    namespace upvar ::diobiquad::ring dnwell_inside dnwell_inside nwell_over_ntap nwell_over_ntap
    set shapes {}
    set terms [dict create]

    # input pair, A B B A or A B, A gates contacted on top, B gates below
    set sides {}
    for {set i 0} {$i < 2 * $fingers} {incr i} {
        lappend sides [expr {($i % 4 == 0 || $i % 4 == 3) ? "top" : "bottom"}]
    }
    set px [diobiquad::pair::row nfet $w $l 0 0 $sides ${name}_pair]
    set count [expr {[llength $px] - 1}]
    set first [lindex $px 0]
    set last [lindex $px end]
    set reach [dict get $ring_reach nfet]

    set top_gates {}
    set bottom_gates {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {([lindex $px $i] + [lindex $px $i+1]) / 2.0}]
        if {[lindex $sides $i] eq "top"} {lappend top_gates $x} else {lappend bottom_gates $x}
    }
    set half [expr {$l / 2.0}]
    set ya [diobiquad::pair::bar nfet $w 0 top [expr {$first - 0.655}] \
        [expr {[lindex $top_gates end] + $half}]]
    set yb [diobiquad::pair::bar nfet $w 0 bottom [expr {[lindex $bottom_gates 0] - $half}] \
        [expr {$last + 0.655}]]

    # gate pads at the row ends
    diobiquad::pair::mcon [expr {$first - 0.455}] $ya
    diobiquad::pair::rect m1 [expr {$first - 0.655}] [expr {$ya - 0.17}] [expr {$first - 0.255}] [expr {$ya + 0.17}]
    dict set terms ga [list ${name}_ga m1 [list [expr {$first - 0.655}] [expr {$ya - 0.17}] \
        [expr {$first - 0.255}] [expr {$ya + 0.17}]]]
    diobiquad::pair::mcon [expr {$last + 0.455}] $yb
    diobiquad::pair::rect m1 [expr {$last + 0.255}] [expr {$yb - 0.17}] [expr {$last + 0.655}] [expr {$yb + 0.17}]
    dict set terms gb [list ${name}_gb m1 [list [expr {$last + 0.255}] [expr {$yb - 0.17}] \
        [expr {$last + 0.655}] [expr {$yb + 0.17}]]]

    # drains a up to a rail over the A gate bar, drains b on via1, sources down
    # With one or two fingers and diode loads the a drains sit at the row
    # ends and join on the bus to the loads. No rail is drawn over the A
    # gates then, which keeps the output off the input.
    set bus_only [expr {$load_type eq "nfet" && $fingers <= 2}]
    if {$fingers == 1} {
        set a_ends [list $first]
    } else {
        set a_ends [list $first $last]
    }
    if {$bus_only} {
        set da_rail [list [expr {$first - 0.115}] [expr {$ya - 0.135}] [expr {$last + 0.115}] [expr {$ya + 0.135}]]
    } else {
        set da_rail [diobiquad::pair::bar_rail [expr {$first - 0.115}] [expr {$last + 0.115}] $ya]
    }
    # A single source column gets a rail wide enough for the whole mcon of
    # the ring rail below it.
    set tail_half [expr {$fingers == 1 ? 0.15 : 0.115}]
    set tail_rail [diobiquad::pair::bar_rail [expr {[lindex $px 1] - $tail_half}] \
        [expr {[lindex $px end-1] + $tail_half}] $yb]
    set db_pair {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [lindex $px $k]
        switch [expr {$k % 4}] {
            0 {diobiquad::pair::strap $x $w [lindex $da_rail [expr {$bus_only ? 3 : 1}]]}
            2 {
                diobiquad::pair::strap $x 0 $w 0.13
                diobiquad::pair::via $x [expr {$w / 2.0}]
                lappend db_pair $x
            }
            default {diobiquad::pair::strap $x [lindex $tail_rail 3] 0}
        }
    }
    # the a terminal stops short of the first drain b via on metal2
    lassign $da_rail x1 y1 - y2
    dict set terms da [list ${name}_da m1 [list $x1 $y1 [expr {[lindex $px 2] - 0.27}] $y2]]
    dict set terms tail [list ${name}_tail m1 $tail_rail]

    # pair ring, tied to the tail in an isolated well, else the substrate
    set ring_left [expr {$first - $ring_side_pads}]
    set ring_right [expr {$last + $ring_side_pads}]
    set ring_bottom [expr {-$reach}]
    set ring_top [expr {$w + $reach}]
    diobiquad::pair::ring p $ring_left $ring_bottom $ring_right $ring_top
    if {$isolated} {
        diobiquad::pair::ring_rail [lindex $tail_rail 0] [lindex $tail_rail 2] $ring_bottom
        diobiquad::pair::rect m1 [lindex $tail_rail 0] $ring_bottom [lindex $tail_rail 2] [lindex $tail_rail 1]
    } else {
        set vss_rail [diobiquad::pair::ring_rail $first $last $ring_bottom]
        dict set terms vss [list vss m1 $vss_rail]
    }
    set pwells [list [list [expr {$ring_left - $pwell_reach}] [expr {$ring_bottom - $pwell_reach}] \
        [expr {$ring_right + $pwell_reach}] [expr {$ring_top + $pwell_reach}]]]

    set load_pitch [expr {$load_l + 0.29}]
    set load_half [expr {$load_l / 2.0}]
    if {$load_type eq "nfet"} {
        # Diode loads in wells A | B | A, the middle well holding every B
        # segment and each outer well half of the A segments, so that both
        # loads have their centroid on the axis of the pair. One segment per
        # device goes into wells A | B, placed symmetrically about the axis.
        set reach [dict get $ring_reach nfet]
        set wells_bottom [expr {$ring_top + $well_gap}]
        set bottom [expr {$wells_bottom + $reach}]
        set wells_top [expr {$bottom + $load_w + $reach}]
        if {$load_fingers == 1} {
            set wells {1 1}
            set roles {a b}
        } else {
            set outer [expr {$load_fingers / 2}]
            set wells [list $outer $load_fingers $outer]
            set roles {a b a}
        }
        set span [expr {([llength $wells] - 1) * $well_gap}]
        foreach segments $wells {
            set span [expr {$span + $segments * $load_pitch + 2 * $ring_side}]
        }
        set left [expr {-$span / 2.0}]
        set index 0
        set a_centres {}
        set vdd_straps {}
        foreach segments $wells role $roles {
            set width [expr {$segments * $load_pitch + 2 * $ring_side}]
            set xs [diobiquad::pair::row nfet $load_w $load_l [expr {$left + $width / 2.0}] \
                $bottom [lrepeat $segments top] ${name}_load[incr index]]
            set x0 [lindex $xs 0]
            set xn [lindex $xs end]
            set ybar [diobiquad::pair::bar nfet $load_w $bottom top [expr {$x0 - 0.085}] [expr {$xn + 0.085}]]
            set well_left [expr {$x0 - $ring_side}]
            set well_right [expr {$xn + $ring_side}]
            diobiquad::pair::ring p $well_left $wells_bottom $well_right $wells_top
            set rail [diobiquad::pair::ring_rail [expr {$x0 - 0.115}] [expr {$xn + 0.115}] $wells_bottom]
            for {set k 0} {$k <= $segments} {incr k} {
                set x [lindex $xs $k]
                if {$k % 2 == 0} {
                    lappend vdd_straps $x
                    diobiquad::pair::mcon $x $ybar
                } else {
                    diobiquad::pair::strap $x [lindex $rail 3] $bottom
                }
            }
            lappend pwells [list [expr {$well_left - $pwell_reach}] [expr {$wells_bottom - $pwell_reach}] \
                [expr {$well_right + $pwell_reach}] [expr {$wells_top + $pwell_reach}]]
            if {$role eq "a"} {
                lappend a_centres [expr {($x0 + $xn) / 2.0}]
            } else {
                set b_centre [expr {($x0 + $xn) / 2.0}]
            }
            set left [expr {$left + $width + $well_gap}]
        }

        # a: pair rail, a bus across the n-well strip, up to the A wells
        set bus [expr {$ring_top + $well_gap / 2.0}]
        set xs [concat $a_ends $a_centres]
        set bus_box [list [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$bus - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$bus + 0.15}]]
        diobiquad::pair::rect m1 {*}$bus_box
        if {$bus_only} {
            dict set terms da [list ${name}_da m1 $bus_box]
        }
        foreach x $a_ends {
            diobiquad::pair::strap $x [lindex $da_rail 3] $bus
        }
        foreach x $a_centres {
            diobiquad::pair::strap $x $bus $wells_bottom 0.15
        }

        # b: metal2 rail over the well rails, via1 onto the B well, wide
        # enough for a via2
        set xs [concat $db_pair [list [expr {$b_centre - 0.27}] [expr {$b_centre + 0.27}]]]
        set db_rail [list [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$wells_bottom - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$wells_bottom + 0.15}]]
        diobiquad::pair::rect m2 {*}$db_rail
        diobiquad::pair::via $b_centre $wells_bottom
        foreach x $db_pair {
            diobiquad::pair::rect m2 [expr {$x - 0.13}] [expr {$w / 2.0}] [expr {$x + 0.13}] [lindex $db_rail 3]
        }
        dict set terms db [list ${name}_db m2 $db_rail]

        # deep n-well around every p-well, n-well everywhere else
        set inner [lindex $pwells 0]
        foreach well $pwells {
            lassign $well x1 y1 x2 y2
            lassign $inner a1 b1 a2 b2
            set inner [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
        }
        set isolation [diobiquad::ring::isolation [diobiquad::pair::grow $inner $dnwell_inside]]
        set nwell [dict get $isolation nwell]
        lassign [dict get $isolation centre] vdd_left - vdd_right vdd_y
        foreach x $vdd_straps {
            diobiquad::pair::strap $x [expr {$bottom + $load_w}] $vdd_y
        }
    } else {
        # pfet loads A B B A or A B in an n-well, A gates below on the a rail
        set reach [dict get $ring_reach pfet]
        set nring_bottom [expr {$ring_top + $ntap_gap}]
        set bottom [expr {$nring_bottom + $reach}]
        set nring_top [expr {$bottom + $load_w + $reach}]
        set sides {}
        for {set i 0} {$i < 2 * $load_fingers} {incr i} {
            lappend sides [expr {($i % 4 == 0 || $i % 4 == 3) ? "bottom" : "top"}]
        }
        set lx [diobiquad::pair::row pfet $load_w $load_l 0 $bottom $sides ${name}_load]
        set lcount [expr {[llength $lx] - 1}]
        set lfirst [lindex $lx 0]
        set llast [lindex $lx end]
        set a_gates {}
        for {set i 0} {$i < $lcount} {incr i} {
            if {[lindex $sides $i] eq "bottom"} {
                lappend a_gates [expr {([lindex $lx $i] + [lindex $lx $i+1]) / 2.0}]
            }
        }
        set ylow [diobiquad::pair::bar pfet $load_w $bottom bottom \
            [expr {[lindex $a_gates 0] - $load_half}] [expr {[lindex $a_gates end] + $load_half}]]
        set yhigh [diobiquad::pair::bar pfet $load_w $bottom top [expr {$lfirst - 0.085}] [expr {$llast + 0.085}]]
        set la_rail [diobiquad::pair::bar_rail [expr {$lfirst - 0.115}] [expr {$llast + 0.115}] $ylow]
        foreach x $a_gates {
            diobiquad::pair::mcon $x $ylow
        }
        set nring_left [expr {$lfirst - $ring_side}]
        set nring_right [expr {$llast + $ring_side}]
        diobiquad::pair::ring n $nring_left $nring_bottom $nring_right $nring_top
        set vdd_rail [diobiquad::pair::ring_rail $nring_left $nring_right $nring_top]
        set db_load {}
        set load_top [expr {$bottom + $load_w}]
        set bar_top [expr {$yhigh + 0.15}]
        for {set k 0} {$k <= $lcount} {incr k} {
            set x [lindex $lx $k]
            switch [expr {$k % 4}] {
                0 {
                    diobiquad::pair::strap $x [lindex $la_rail 3] $bottom
                    if {$load_wiring eq "mirror"} {
                        diobiquad::pair::strap $x $load_top $bar_top
                        diobiquad::pair::mcon $x $yhigh
                    }
                }
                2 {
                    diobiquad::pair::strap $x $bottom $load_top 0.13
                    diobiquad::pair::via $x [expr {$bottom + $load_w / 2.0}]
                    lappend db_load $x
                    if {$load_wiring eq "diodes"} {
                        diobiquad::pair::strap $x $load_top $bar_top 0.13
                        diobiquad::pair::mcon $x $yhigh
                    }
                }
                default {diobiquad::pair::strap $x $load_top [lindex $vdd_rail 1]}
            }
        }

        # a: one strap on the axis between the two rails
        diobiquad::pair::strap 0 [lindex $da_rail 3] [lindex $la_rail 1] 0.15

        # b: metal2 rail between the rings, wide enough for a via2
        set yrail [expr {$ring_top + $ntap_gap / 2.0}]
        set xs [concat $db_pair $db_load -0.27 0.27]
        set db_rail [list [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$yrail - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$yrail + 0.15}]]
        diobiquad::pair::rect m2 {*}$db_rail
        foreach x $db_pair {
            diobiquad::pair::rect m2 [expr {$x - 0.13}] [expr {$w / 2.0}] [expr {$x + 0.13}] [lindex $db_rail 3]
        }
        foreach x $db_load {
            diobiquad::pair::rect m2 [expr {$x - 0.13}] [lindex $db_rail 1] [expr {$x + 0.13}] [expr {$bottom + $load_w / 2.0}]
        }
        dict set terms db [list ${name}_db m2 $db_rail]
        dict set terms vdd [list vdd m1 $vdd_rail]

        set load_nwell [diobiquad::pair::grow [list $nring_left $nring_bottom $nring_right $nring_top] \
            [expr {0.145 + $nwell_over_ntap}]]
        if {$isolated} {
            set isolation [diobiquad::ring::isolation \
                [diobiquad::pair::grow [lindex $pwells 0] $dnwell_inside]]
            lassign [dict get $isolation nwell] x1 y1 x2 y2
            lassign $load_nwell a1 b1 a2 b2
            set nwell [list [expr {min($x1, $a1)}] $y1 [expr {max($x2, $a2)}] $b2]
        } else {
            set nwell $load_nwell
        }
    }

    # isolation: deep n-well, n+ ring on its edge, p-wells cut from the n-well
    diobiquad::pair::rect nwell {*}$nwell
    if {$isolated} {
        foreach shape [dict get $isolation shapes] {
            lappend shapes [list paint {*}$shape]
        }
        foreach well $pwells {
            diobiquad::pair::hole nwell {*}$well
        }
        if {$load_type eq "nfet"} {
            set vdd_rail [diobiquad::pair::ring_rail $vdd_left $vdd_right $vdd_y]
            dict set terms vdd [list vdd m1 $vdd_rail]
        }
    }

    # move the lower left corner to the origin and draw
    lassign [diobiquad::pair::bounds] bx by
    set dx [expr {[lindex $origin 0] - $bx}]
    set dy [expr {[lindex $origin 1] - $by}]
    diobiquad::pair::render $dx $dy $name
    set shapes {}

    set result [dict create]
    dict for {term value} $terms {
        lassign $value net layer box
        dict set result $term [diobiquad::terminal $net $layer [diobiquad::pair::shift $box $dx $dy]]
    }
    return $result
}
