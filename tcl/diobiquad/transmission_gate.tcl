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
    }
    lassign $origin x0 y0

    # device row
    # The gate contact sits on top only, which leaves the space between the
    # diffusion and the lower guard ring free for the source and drain straps.
    # Each device is generated to the right of everything in the cell and
    # measured there, so that no neighbour enters the measurement.
    select top cell
    set spare [diobiquad::snap [expr {max([lindex [diobiquad::box_um] 2], $x0) + 10}]]
    set device [list w $w l $l nf $fingers guard 1 topc 1 botc 0]
    diobiquad::set_box [list $spare $y0 $spare $y0]
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ${name}_n {*}$device viagl 100
    set nfet [diobiquad::transmission_gate_device ${name}_n mvnmos mvpsubdiff]
    diobiquad::set_box [list $spare $y0 $spare $y0]
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 ${name}_p {*}$device viagr 100
    set pfet [diobiquad::transmission_gate_device ${name}_p mvpmos mvnsubdiff]

    # align the gates, pfet to the right of the nfet
    set below_n [expr {[lindex [dict get $nfet gate] 1] - [lindex [dict get $nfet cell] 1]}]
    set below_p [expr {[lindex [dict get $pfet gate] 1] - [lindex [dict get $pfet cell] 1]}]
    set gate_bottom [diobiquad::snap [expr {$y0 + max($below_n, $below_p)}]]
    set nfet_width [expr {[lindex [dict get $nfet cell] 2] - [lindex [dict get $nfet cell] 0]}]
    set nfet [diobiquad::transmission_gate_place $nfet $x0 [expr {$gate_bottom - $below_n}]]

    # The n-well of the pfet may touch the p-well marker of the nfet, but its
    # n+ ring counts as diffusion in the well and must keep 0.76 um from the
    # p+ ring of the nfet, hence the extra 0.25 um.
    set pfet [diobiquad::transmission_gate_place $pfet [expr {$x0 + $nfet_width + 0.25}] \
        [expr {$gate_bottom - $below_p}]]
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

    # supply terminals on the outer sides of the two rings
    # Each box widens the metal1 that the device generator put over the ring
    # side, so that a via fits.
    lassign [dict get $nfet ring] left bottom - top
    set vss_box [diobiquad::transmission_gate_paint metal1 [expr {$left + 0.145 - 0.16}] \
        [expr {$bottom + 0.17}] [expr {$left + 0.145 + 0.16}] [expr {$top - 0.17}]]
    lassign [dict get $pfet ring] - bottom right top
    set vdd_box [diobiquad::transmission_gate_paint metal1 [expr {$right - 0.145 - 0.16}] \
        [expr {$bottom + 0.17}] [expr {$right - 0.145 + 0.16}] [expr {$top - 0.17}]]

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

# Measure a freshly generated device: its cell box, the union of its gates
# and the outer edge of its guard ring, all in um.
proc diobiquad::transmission_gate_device {instance gate ring} {
    select cell $instance
    set cell [diobiquad::box_um]
    set device [dict create instance $instance cell $cell]
    foreach {key layer} [list gate $gate ring $ring] {
        select clear
        diobiquad::set_box $cell
        select area $layer
        set scale [expr {[cif scale out] * 1.0}]
        dict set device $key [lmap v [select bbox] {diobiquad::snap [expr {$v * $scale}]}]
    }
    select clear
    return $device
}

# Move a measured device so that its cell box starts at x y.
proc diobiquad::transmission_gate_place {device x y} {
    select cell [dict get $device instance]
    move to [diobiquad::snap $x]um [diobiquad::snap $y]um
    select clear
    lassign [dict get $device cell] left bottom
    set dx [expr {$x - $left}]
    set dy [expr {$y - $bottom}]
    foreach key {cell gate ring} {
        lassign [dict get $device $key] x1 y1 x2 y2
        dict set device $key [lmap v [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {diobiquad::snap $v}]
    }
    return $device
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
