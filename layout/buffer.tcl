set pair_size [dict get $sizes buffer pair]
set load_size [dict get $sizes buffer load]
set tail_size [dict get $sizes buffer tail]
set reference_size [dict get $sizes buffer reference]

namespace eval buffer {
    # p+ ring centre line beyond the gate edge of a mirror row on its gate
    # contact side (diff/tap spacing)
    variable ring_gap 0.75
    variable ring_side 0.7

    # diffusion edges of the two mirror rows, with the tail rail between
    variable row_gap 0.6

    # upper mirror row's ring to the n-well of the pair
    variable well_clearance 0.25
}

proc buffer::paint {layer x1 y1 x2 y2} {
    set box [lmap v [list $x1 $y1 $x2 $y2] {diobiquad::snap $v}]
    diobiquad::paint_box $layer $box
    return $box
}

proc buffer::mcon {x y} {
    paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc buffer::via {x y} {
    paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 rail on a horizontal side of the ring, tied to it through mcon
proc buffer::ring_rail {x1 x2 y} {
    set rail [diobiquad::ring::rail horizontal $x1 $x2 $y]
    diobiquad::ring::paint $rail
    return [lmap v [lrange [lindex $rail 0] 1 4] {diobiquad::snap $v}]
}

# A mirror device row with its gates contacted on one side (top or
# bottom), generated clear of the cell and moved so that its gate area
# starts at x y. Returns the contact column centres.
proc buffer::device_row {instance w l fingers x y side} {
    set top [expr {$side eq "top"}]
    select top cell
    set spare [diobiquad::snap [expr {[lindex [diobiquad::box_um] 2] + 10}]]
    diobiquad::set_box [list $spare 0 $spare 0]
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $instance \
        w $w l $l nf $fingers guard 0 topc $top botc [expr {!$top}] viagate 0
    select cell $instance
    set cell [diobiquad::box_um]
    select clear
    diobiquad::set_box $cell
    select area mvnfet
    set scale [expr {[cif scale out] * 1.0}]
    lassign [lmap v [select bbox] {diobiquad::snap [expr {$v * $scale}]}] gate_left gate_bottom
    select clear
    select cell $instance
    move to [diobiquad::snap [expr {$x - $gate_left + [lindex $cell 0]}]]um \
        [diobiquad::snap [expr {$y - $gate_bottom + [lindex $cell 1]}]]um
    select clear
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [diobiquad::snap [expr {$x - 0.145 + $k * ($l + 0.29)}]]
    }
    return $columns
}

# tail mirror geometry, from the bottom of the p+ ring
set tail_w [dict get $tail_size w]
set tail_l [dict get $tail_size l]
set tail_fingers [dict get $tail_size fingers]
if {[dict get $reference_size fingers] != 1 || $tail_fingers < 2
        || [dict get $reference_size w] != $tail_w || [dict get $reference_size l] != $tail_l} {
    error "buffer: the mirror rows take one reference segment and at least two tail segments of its size"
}

# The mirror is folded into two rows, which keeps the cell close to the
# width of the pair. The lower row holds the reference in its middle, with
# the reference drain next to a gap in the diffusion. The upper row is
# centred on the axis, where the tail strap runs over a tail drain, or over
# the middle gate when the row has an odd number of segments.
set upper [expr {($tail_fingers + 1) / 2}]
set lower [expr {$tail_fingers - $upper}]
set left_tail [expr {$lower / 2}]
set right_tail [expr {$lower - $left_tail}]
set ring_bottom 0.15
set lower_bottom [expr {$ring_bottom + $buffer::ring_gap}]
set upper_bottom [expr {$lower_bottom + $tail_w + $buffer::row_gap}]
set ring_top [expr {$upper_bottom + $tail_w + $buffer::ring_gap}]

# pair and diode loads above the mirror
set pair [diobiquad::differential_pair -name pair \
    -origin [list 0 [diobiquad::snap [expr {$ring_top + 0.145 + $buffer::well_clearance}]]] \
    -w [dict get $pair_size w] -l [dict get $pair_size l] -fingers [dict get $pair_size fingers] \
    -load_type nfet -load_w [dict get $load_size w] -load_l [dict get $load_size l] \
    -load_fingers [dict get $load_size fingers] -load_wiring diodes -isolation true]
lassign [dict get $pair tail box] x1 tail_bottom x2
set axis [diobiquad::snap [expr {($x1 + $x2) / 2.0}]]

# The lower mirror row is usually wider than the pair, which is then moved
# right so that the cell starts at x = 0 with the ring metal of the mirror.
set pitch [expr {$tail_l + 0.29}]
set gap 0.31
set lower_width [expr {($lower + 1) * $pitch + 2 * 0.29 + $gap}]
set reach [expr {$lower_width / 2.0 - 0.145 + $buffer::ring_side + 0.15}]
set shift [diobiquad::snap [expr {max(0, $reach - $axis)}]]
if {$shift > 0} {
    box values -4000000 -4000000 4000000 4000000
    select area
    move e ${shift}um
    select clear
    set axis [diobiquad::snap [expr {$axis + $shift}]]
    dict for {terminal entry} $pair {
        dict set pair $terminal box [lmap v [dict get $entry box] d [list $shift 0 $shift 0] {
            diobiquad::snap [expr {$v + $d}]
        }]
    }
}

# lower row: left tail segments and the reference, gap, right tail segments
set row_left [expr {$axis - $lower_width / 2.0}]
set left [buffer::device_row tail_left $tail_w $tail_l [expr {$left_tail + 1}] \
    [diobiquad::snap [expr {$row_left + 0.29}]] $lower_bottom bottom]
set right [buffer::device_row tail_right $tail_w $tail_l $right_tail \
    [diobiquad::snap [expr {$row_left + ($left_tail + 1) * $pitch + 0.29 + $gap + 0.29}]] \
    $lower_bottom bottom]
set reference_drain [lindex $left end]
set lower_sources {}
set lower_drains {}
for {set k 0} {$k <= $left_tail} {incr k} {
    if {($left_tail + 1 - $k) % 2 == 0} {
        lappend lower_drains [lindex $left $k]
    } else {
        lappend lower_sources [lindex $left $k]
    }
}
for {set k 0} {$k <= $right_tail} {incr k} {
    if {$k % 2 == 0} {
        lappend lower_sources [lindex $right $k]
    } else {
        lappend lower_drains [lindex $right $k]
    }
}

# upper row, gates contacted on top
set upper_columns [buffer::device_row tail_upper $tail_w $tail_l $upper \
    [diobiquad::snap [expr {$axis + 0.145 - $upper * $pitch / 2.0}]] $upper_bottom top]
set upper_sources {}
set upper_drains {}
for {set k 0} {$k <= $upper} {incr k} {
    if {$upper % 2 == 0 ? ($k - $upper / 2) % 2 == 0 : $k % 2 == 1} {
        lappend upper_drains [lindex $upper_columns $k]
    } else {
        lappend upper_sources [lindex $upper_columns $k]
    }
}

# substrate ring on VSS, metal1 over it on three sides and on the top
# left and right of the tail strap
set ring_left [expr {min([lindex $left 0], [lindex $upper_columns 0]) - $buffer::ring_side}]
set ring_right [expr {max([lindex $right end], [lindex $upper_columns end]) + $buffer::ring_side}]
diobiquad::ring::paint [diobiquad::ring::tap p $ring_left $ring_bottom $ring_right $ring_top]
set vss_box [buffer::ring_rail $ring_left $ring_right $ring_bottom]
buffer::ring_rail $ring_left [expr {$axis - 0.29}] $ring_top
buffer::ring_rail [expr {$axis + 0.29}] $ring_right $ring_top
foreach x [list $ring_left $ring_right] {
    buffer::paint metal1 [expr {$x - 0.15}] [expr {$ring_bottom - 0.15}] \
        [expr {$x + 0.15}] [expr {$ring_top + 0.15}]
}

# Gate bars on local interconnect along both rows. The upper bar takes
# IBIAS in the middle of the first gate right of the tail strap.
set lower_bar [expr {$lower_bottom - 0.275}]
set upper_top [expr {$upper_bottom + $tail_w}]
set upper_bar [expr {$upper_top + 0.275}]
set ibias_x [diobiquad::snap [expr {$axis + ($upper % 2 == 0 ? 0.5 : 1.0) * $pitch}]]
buffer::paint locali [lindex $left 0] [expr {$lower_bar - 0.085}] [lindex $right end] [expr {$lower_bar + 0.085}]
buffer::paint locali [lindex $upper_columns 0] [expr {$upper_bar - 0.085}] \
    [expr {max([lindex $upper_columns end], $ibias_x + 0.085)}] [expr {$upper_bar + 0.085}]

# sources out to the ring, drains onto the tail rail between the rows
set lower_top [expr {$lower_bottom + $tail_w}]
set tail_y [expr {$lower_top + $buffer::row_gap / 2.0}]
set drains [lsort -real [concat $lower_drains $upper_drains $axis]]
buffer::paint metal1 [expr {[lindex $drains 0] - 0.115}] [expr {$tail_y - 0.15}] \
    [expr {[lindex $drains end] + 0.115}] [expr {$tail_y + 0.15}]
foreach x $lower_sources {
    buffer::paint metal1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] $lower_bottom
}
foreach x $lower_drains {
    buffer::paint metal1 [expr {$x - 0.115}] $lower_top [expr {$x + 0.115}] $tail_y
}
foreach x $upper_sources {
    buffer::paint metal1 [expr {$x - 0.115}] $upper_top [expr {$x + 0.115}] $ring_top
}
foreach x $upper_drains {
    buffer::paint metal1 [expr {$x - 0.115}] $tail_y [expr {$x + 0.115}] $upper_bottom
}

# reference drain onto the lower gate bar, out through the bottom on
# metal2 and up over the upper row to its gate bar
buffer::paint metal1 [expr {$reference_drain - 0.13}] [expr {$lower_bar - 0.145}] \
    [expr {$reference_drain + 0.13}] $lower_top
buffer::mcon $reference_drain $lower_bar
buffer::via $reference_drain [expr {$lower_bottom + $tail_w / 2.0}]
set ibias_box [buffer::paint metal2 [expr {$reference_drain - 0.13}] 0 \
    [expr {$reference_drain + 0.13}] [expr {$upper_bar + 0.16}]]
buffer::paint metal2 [expr {min($reference_drain, $ibias_x) - 0.13}] [expr {$upper_bar - 0.16}] \
    [expr {max($reference_drain, $ibias_x) + 0.13}] [expr {$upper_bar + 0.16}]
buffer::mcon $ibias_x $upper_bar
buffer::via $ibias_x $upper_bar

# tail strap on the axis from the tail rail up to the pair, labelled so
# that benches can probe the tail
set strap [buffer::paint metal1 [expr {$axis - 0.15}] [expr {$tail_y - 0.15}] \
    [expr {$axis + 0.15}] $tail_bottom]
diobiquad::label_net TAIL metal1 $strap

# ports
foreach {port terminal direction} {
    INP  ga   input
    INN  gb   input
    OUTP db   output
    OUTN da   output
    VDD  vdd  inout
} {
    set entry [dict get $pair $terminal]
    diobiquad::label_port $port [dict get $entry layer] [dict get $entry box] $direction
}
diobiquad::label_port IBIAS metal2 $ibias_box input
diobiquad::label_port VSS metal1 $vss_box inout
