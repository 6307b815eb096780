proc diobiquad::transmission_gate {args} {
    set caller diobiquad::transmission_gate
    set spec {
        {name    text  {}     {}}
        {origin  point {0 0}  {}}
        {w       real  {}     {0.42 20}}
        {l       real  {}     {0.5 20}}
        {fingers int   1      {1 8}}
        {wiring  enum  switch {switch inverter}}
    }
    set values [diobiquad::options $caller $spec $args]
    dict with values {}
    foreach side {n p} {
        if {[instance list exists ${name}_$side] ne ""} {
            error "$caller: parameter -name is \"$name\", but the edit cell already holds an instance ${name}_$side"
        }
        if {[lsearch -exact [property guard_rings] ${name}_${side}_ring] >= 0} {
            error "$caller: parameter -name is \"$name\", but the edit cell already holds a guard ring ${name}_${side}_ring"
        }
    }
    lassign $origin x0 y0

    # device row
    # The gate contact sits on top only, which leaves the space between the
    # diffusion and the lower side of the guard ring free for the source and
    # drain straps.
    set device [list w $w l $l nf $fingers guard 0 topc 1 botc 0]
    set nfet [diobiquad::device nfet ${name}_n $device]
    set pfet [diobiquad::device pfet ${name}_p $device]

    # align the gates, pfet to the right of the nfet
    # The reaches are those of the guard rings beyond each body, to the tap
    # edge of the nfet ring and to the n-well edge of the pfet ring.
    namespace upvar ::diobiquad::ring spacing spacing nwell_over_ntap nwell_over_ntap
    set reach_n [expr {[dict get $spacing psub] + 0.29}]
    set reach_p [expr {[dict get $spacing nwell] + 0.29}]
    set below_n [expr {[lindex [dict get $nfet gate] 1] - [lindex [dict get $nfet body] 1] + $reach_n}]
    set below_p [expr {[lindex [dict get $pfet gate] 1] - [lindex [dict get $pfet body] 1] \
        + $reach_p + $nwell_over_ntap}]
    set gate_bottom [diobiquad::snap [expr {$y0 + max($below_n, $below_p)}]]
    # the metal1 rail on the left reaches 0.005 um beyond the tap
    set nfet [diobiquad::place $nfet body [expr {$x0 + $reach_n + 0.005}] \
        [expr {$gate_bottom - $below_n + $reach_n}]]

    # the n+ ring keeps 0.76 um from the p+ ring (diff/tap.20)
    set pfet [diobiquad::place $pfet body \
        [expr {[lindex [dict get $nfet body] 2] + $reach_n + 0.76 + $reach_p}] \
        [expr {$gate_bottom - $below_p + $reach_p + $nwell_over_ntap}]]

    # guard rings, supply rails on the outer sides
    set ring_n [diobiquad::guard_ring -name ${name}_n_ring -kind psub -box [dict get $nfet body] \
        -net vss -rails left]
    set ring_p [diobiquad::guard_ring -name ${name}_p_ring -kind nwell -box [dict get $pfet body] \
        -net vdd -rails right]
    set gate_top [lindex [dict get $nfet gate] 3]

    # contact columns of each device, drains on even and sources on odd columns
    set pitch [expr {$l + 0.29}]
    foreach device {nfet pfet} {
        set gate_left [lindex [dict get [set $device] gate] 0]
        set drains {}
        set sources {}
        for {set column 0} {$column <= $fingers} {incr column} {
            set x [diobiquad::snap [expr {$gate_left - 0.145 + $column * $pitch}]]
            if {$column % 2 == 0} {
                lappend drains $x
            } else {
                lappend sources $x
            }
        }
        dict set $device drains $drains
        dict set $device sources $sources
    }

    # drain strap on metal1 below the source vias, across the lower guard rings
    set drain_box [diobiquad::transmission_gate_paint metal1 \
        [expr {[lindex [dict get $nfet drains] 0] - 0.115}] [expr {$gate_bottom - 0.72}] \
        [expr {[lindex [dict get $pfet drains] end] + 0.115}] [expr {$gate_bottom - 0.40}]]
    foreach x [concat [dict get $nfet drains] [dict get $pfet drains]] {
        diobiquad::transmission_gate_paint metal1 [expr {$x - 0.115}] [expr {$gate_bottom - 0.72}] \
            [expr {$x + 0.115}] [expr {$gate_bottom + 0.05}]
    }

    # source vias just below the diffusion
    set via_y [expr {$gate_bottom - 0.13}]
    foreach x [concat [dict get $nfet sources] [dict get $pfet sources]] {
        diobiquad::transmission_gate_paint metal1 [expr {$x - 0.115}] [expr {$gate_bottom - 0.13}] \
            [expr {$x + 0.115}] [expr {$gate_bottom + 0.05}]
        diobiquad::transmission_gate_via $x $via_y
    }

    # gate straps on metal1 over the gate contacts
    foreach device {nfet pfet} {
        lassign [dict get [set $device] gate] left - right -
        dict set $device strap [diobiquad::transmission_gate_paint metal1 \
            $left [expr {$gate_top + 0.16}] $right [expr {$gate_top + 0.48}]]
    }

    set vss_box [dict get $ring_n left box]
    set vdd_box [dict get $ring_p right box]

    set strap_bottom [expr {$via_y - 0.18}]
    set strap_top [expr {$via_y + 0.18}]
    set terminals [dict create]
    if {$wiring eq "switch"} {
        set source_box [diobiquad::transmission_gate_paint metal2 \
            [expr {[lindex [dict get $nfet sources] 0] - 0.13}] $strap_bottom \
            [expr {[lindex [dict get $pfet sources] end] + 0.13}] $strap_top]
        dict set terminals a [diobiquad::terminal a metal1 $drain_box]
        dict set terminals b [diobiquad::terminal b metal2 $source_box]
        dict set terminals gn [diobiquad::terminal gn metal1 [dict get $nfet strap]]
        dict set terminals gp [diobiquad::terminal gp metal1 [dict get $pfet strap]]
    } else {
        set vss_x [expr {([lindex $vss_box 0] + [lindex $vss_box 2]) / 2.0}]
        set vdd_x [expr {([lindex $vdd_box 0] + [lindex $vdd_box 2]) / 2.0}]
        diobiquad::transmission_gate_via $vss_x $via_y
        diobiquad::transmission_gate_via $vdd_x $via_y
        diobiquad::transmission_gate_paint metal2 [expr {$vss_x - 0.13}] $strap_bottom \
            [expr {[lindex [dict get $nfet sources] end] + 0.13}] $strap_top
        diobiquad::transmission_gate_paint metal2 [expr {[lindex [dict get $pfet sources] 0] - 0.13}] \
            $strap_bottom [expr {$vdd_x + 0.13}] $strap_top
        set input_box [diobiquad::transmission_gate_paint metal1 \
            {*}[lrange [dict get $nfet strap] 0 1] {*}[lrange [dict get $pfet strap] 2 3]]
        dict set terminals in [diobiquad::terminal in metal1 $input_box]
        dict set terminals out [diobiquad::terminal out metal1 $drain_box]
    }
    dict set terminals vss [diobiquad::terminal vss metal1 $vss_box]
    dict set terminals vdd [diobiquad::terminal vdd metal1 $vdd_box]
    return $terminals
}

# A via1 centred on x y, with metal1 widened across and metal2 along y.
proc diobiquad::transmission_gate_via {x y} {
    diobiquad::transmission_gate_paint metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] \
        [expr {$x + 0.18}] [expr {$y + 0.13}]
    diobiquad::transmission_gate_paint metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] \
        [expr {$x + 0.13}] [expr {$y + 0.18}]
    diobiquad::transmission_gate_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] \
        [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a box given in um, snapped to the grid, and return the box.
proc diobiquad::transmission_gate_paint {layer x1 y1 x2 y2} {
    set box [lmap v [list $x1 $y1 $x2 $y2] {diobiquad::snap $v}]
    diobiquad::paint_box $layer $box
    return $box
}
