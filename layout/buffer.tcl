set pair_size [dict get $sizes buffer pair]
set load_size [dict get $sizes buffer load]
set tail_size [dict get $sizes buffer tail]
set reference_size [dict get $sizes buffer reference]

namespace eval buffer {
    # p+ ring centre lines beyond the gate edges of the mirror row, below
    # on the gate contact side and above on the plain side (diff/tap spacing)
    variable ring_below 0.75
    variable ring_above 0.525
    variable ring_side 0.7

    # tail row to the n-well of the pair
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

# p+ tap ring on its centre-line rectangle
proc buffer::ring {x1 y1 x2 y2} {
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        paint mvpsd [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
        paint mvpsc [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        paint locali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint mvpsd [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
        paint mvpsc [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        paint locali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
}

# A mirror device row with its gates contacted below, generated clear of
# the cell and moved so that its gate area starts at x y. Returns the
# contact column centres.
proc buffer::device_row {instance w l fingers x y} {
    select top cell
    set spare [diobiquad::snap [expr {[lindex [diobiquad::box_um] 2] + 10}]]
    diobiquad::set_box [list $spare 0 $spare 0]
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $instance \
        w $w l $l nf $fingers guard 0 topc 0 botc 1 viagate 0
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
    error "buffer: the mirror row takes one reference segment and at least two tail segments of its size"
}

# The reference ends the left group with its drain on the row end, which
# needs an even number of tail segments on the left.
set left_tail [expr {2 * round($tail_fingers / 4.0 - 0.01)}]
set right_tail [expr {$tail_fingers - $left_tail}]
set ring_bottom 0.15
set gate_bottom [expr {$ring_bottom + $buffer::ring_below}]
set ring_top [expr {$gate_bottom + $tail_w + $buffer::ring_above}]

# pair and diode loads above the mirror
set pair [diobiquad::differential_pair -name pair \
    -origin [list 0 [diobiquad::snap [expr {$ring_top + 0.145 + $buffer::well_clearance}]]] \
    -w [dict get $pair_size w] -l [dict get $pair_size l] -fingers [dict get $pair_size fingers] \
    -load_type nfet -load_w [dict get $load_size w] -load_l [dict get $load_size l] \
    -load_fingers [dict get $load_size fingers] -load_wiring diodes -isolation true]
lassign [dict get $pair tail box] x1 tail_bottom x2
set axis [diobiquad::snap [expr {($x1 + $x2) / 2.0}]]

# Tail segments left and right of the reference, which shares its source
# with the left group and has its drain on the row end next to the gap.
set pitch [expr {$tail_l + 0.29}]
set gap 0.31
set row_width [expr {($tail_fingers + 1) * $pitch + 2 * 0.29 + $gap}]
set row_left [expr {$axis - $row_width / 2.0}]
set left [buffer::device_row tail_left $tail_w $tail_l [expr {$left_tail + 1}] \
    [diobiquad::snap [expr {$row_left + 0.29}]] $gate_bottom]
set right [buffer::device_row tail_right $tail_w $tail_l $right_tail \
    [diobiquad::snap [expr {$row_left + ($left_tail + 1) * $pitch + 0.29 + $gap + 0.29}]] $gate_bottom]
set reference_drain [lindex $left end]
set sources {}
set drains {}
foreach group [list [lrange $left 0 end-1] $right] {
    foreach {source drain} $group {
        lappend sources $source
        if {$drain ne ""} {
            lappend drains $drain
        }
    }
}
set columns [lsort -real [concat $sources $drains]]

# substrate ring on VSS, rail along the bottom
set ring_left [expr {[lindex $columns 0] - $buffer::ring_side}]
set ring_right [expr {[lindex $columns end] + $buffer::ring_side}]
buffer::ring $ring_left $ring_bottom $ring_right $ring_top
set vss_box [buffer::paint metal1 $ring_left [expr {$ring_bottom - 0.15}] $ring_right [expr {$ring_bottom + 0.15}]]
buffer::paint mcon [expr {$ring_left + 0.06}] [expr {$ring_bottom - 0.085}] \
    [expr {$ring_right - 0.06}] [expr {$ring_bottom + 0.085}]

# gate bar on local interconnect under the whole row
set bar [expr {$gate_bottom - 0.275}]
buffer::paint locali [lindex $columns 0] [expr {$bar - 0.085}] [lindex $columns end] [expr {$bar + 0.085}]

# sources down to the ring rail, drains up to the tail rail over the ring
buffer::paint metal1 [expr {[lindex $drains 0] - 0.115}] [expr {$ring_top - 0.15}] \
    [expr {[lindex $drains end] + 0.115}] [expr {$ring_top + 0.15}]
foreach x $sources {
    buffer::paint metal1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] $gate_bottom
}
foreach x $drains {
    buffer::paint metal1 [expr {$x - 0.115}] [expr {$gate_bottom + $tail_w}] [expr {$x + 0.115}] $ring_top
}

# reference drain onto the gate bar, and out through the bottom on metal2
buffer::paint metal1 [expr {$reference_drain - 0.13}] [expr {$bar - 0.145}] \
    [expr {$reference_drain + 0.13}] [expr {$gate_bottom + $tail_w}]
buffer::mcon $reference_drain $bar
set via_y [expr {$gate_bottom + $tail_w / 2.0}]
buffer::via $reference_drain $via_y
set ibias_box [buffer::paint metal2 [expr {$reference_drain - 0.13}] 0 \
    [expr {$reference_drain + 0.13}] [expr {$via_y + 0.16}]]

# tail strap on the axis up to the pair ring, labelled so that benches
# can probe the tail
set strap [buffer::paint metal1 [expr {$axis - 0.15}] $ring_top [expr {$axis + 0.15}] $tail_bottom]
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
