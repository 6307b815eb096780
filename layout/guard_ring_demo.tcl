set groups {isolated substrate well}
namespace upvar ::diobiquad::ring spacing spacing nwell_over_ntap nwell_over_ntap \
    ntap_inside ntap_inside

namespace eval demo {
    # pad length beyond the outermost ring
    variable pad 0.6
}

# A device of one finger with its gate contacted on top. Returns the
# centres of its two contact columns and of its gate contact.
proc demo::device {kind instance size} {
    set parameters [list w [dict get $size w] l [dict get $size l] nf 1 guard 0 topc 1 botc 0]
    return [diobiquad::device $kind $instance $parameters]
}

proc demo::strap {x y1 y2} {
    set box [lmap v [list [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2] {diobiquad::snap $v}]
    diobiquad::paint_box metal1 $box
    return $box
}

proc demo::via {x y} {
    diobiquad::paint_box metal1 [list [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]]
    diobiquad::paint_box metal2 [list [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]]
    diobiquad::paint_box via1 [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

# devices
set isolated [demo::device nfet isolated_1 [dict get $sizes guard_ring_demo isolated]]
set substrate [demo::device nfet substrate_1 [dict get $sizes guard_ring_demo substrate]]
set well [demo::device pfet well_1 [dict get $sizes guard_ring_demo well]]

# Reaches of each ring beyond the body it encloses, to the outer edge of
# its tap and to the edge of its n-well.
set tap 0.29
set reach_psub [expr {[dict get $spacing psub] + $tap}]
set reach_nwell [expr {[dict get $spacing nwell] + $tap}]
set reach_dnwell [expr {$reach_psub + [dict get $spacing dnwell] + $tap}]
set deep_reach [expr {$reach_dnwell + $ntap_inside}]

# Left to right: the isolated nfet, the nfet on the substrate and the pfet.
# The n+ ring of the deep n-well and the n+ ring of the pfet keep 0.76 um
# from the p+ ring of the substrate nfet (diff/tap.20), and the n-well of
# the pfet keeps 4.5 um from the deep n-well (nwell.7).
set isolated [diobiquad::place $isolated body 0 0]
set isolated_right [lindex [dict get $isolated body] 2]
set substrate_left [expr {$isolated_right + $reach_dnwell + 0.76 + $reach_psub}]
set substrate [diobiquad::place $substrate body $substrate_left 0]
set substrate_right [lindex [dict get $substrate body] 2]
set well_left [expr {max($substrate_right + $reach_psub + 0.76 + $reach_nwell,
    $isolated_right + $deep_reach + 4.5 + $nwell_over_ntap + $reach_nwell)}]
set well [diobiquad::place $well body [diobiquad::snap $well_left] 0]

# rings
set vss_ring [diobiquad::guard_ring -name substrate_ring -kind psub \
    -box [dict get $substrate body] -net VSS -rails left]
set vdd_ring [diobiquad::guard_ring -name well_ring -kind nwell \
    -box [dict get $well body] -net VDD -rails right]
set body_ring [diobiquad::guard_ring -name isolated_pwell_ring -kind psub \
    -box [dict get $isolated body] -net B3 -rails left]
set deep_ring [diobiquad::guard_ring -name isolated_ring -kind dnwell \
    -box [dict get $body_ring tap box] -net VDD -rails right]

# sources and drains down on metal1, gates up, each to a pad below or
# above every ring
select top cell
lassign [diobiquad::box_um] - cell_bottom - cell_top
set pad_bottom [expr {$cell_bottom - $demo::pad}]
set pad_top [expr {$cell_top + $demo::pad}]
set ports {}
foreach group $groups index {3 1 2} kind {nfet nfet pfet} {
    set device [set $group]
    lassign [dict get $device gate] gate_left gate_bottom gate_right gate_top
    set middle [expr {($gate_bottom + $gate_top) / 2.0}]
    set source [demo::strap [expr {$gate_left - 0.145}] $pad_bottom $middle]
    set drain [demo::strap [expr {$gate_right + 0.145}] $pad_bottom $middle]
    set contact [expr {$gate_top + [dict get {nfet 0.275 pfet 0.32} $kind]}]
    set gate [demo::strap [expr {($gate_left + $gate_right) / 2.0}] $contact $pad_top]
    lappend ports S$index $source D$index $drain G$index $gate
}

# VDD joined over the top on metal2
set bus_bottom [expr {$pad_top + 0.3}]
set bus_top [expr {$bus_bottom + 0.4}]
set ends {}
foreach ring [list $deep_ring $vdd_ring] {
    lassign [dict get $ring right box] x1 - x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$y2 - 0.16}]
    demo::via $x $y
    diobiquad::paint_box metal2 [list [expr {$x - 0.2}] $y [expr {$x + 0.2}] $bus_top]
    lappend ends $x
}
set vdd_box [list [expr {[lindex $ends 0] - 0.2}] $bus_bottom [expr {[lindex $ends 1] + 0.2}] $bus_top]
diobiquad::paint_box metal2 $vdd_box

# ports
foreach {port box} $ports {
    diobiquad::label_port $port metal1 $box [expr {[string index $port 0] eq "G" ? "input" : "inout"}]
}
diobiquad::label_port B3 metal1 [dict get $body_ring left box]
diobiquad::label_port VSS metal1 [dict get $vss_ring left box]
diobiquad::label_port VDD metal2 $vdd_box
