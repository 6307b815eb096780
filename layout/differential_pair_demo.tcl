set pair_size [dict get $sizes differential_pair_demo pair]
set load_size [dict get $sizes differential_pair_demo load]
set common [list -w [dict get $pair_size w] -l [dict get $pair_size l] \
    -fingers [dict get $pair_size fingers] -load_w [dict get $load_size w] \
    -load_l [dict get $load_size l] -load_fingers [dict get $load_size fingers]]

# buffer configuration: diode loads, every device in an isolated p-well
set diodes [diobiquad::differential_pair -name diodes -origin {0 0} {*}$common \
    -load_type nfet -load_wiring diodes -isolation true]

# The mirror pair sits to the right. Its n-well keeps 4.5 um from the deep
# n-well of the first pair (nwell.7), which lies 0.4 um inside that pair's
# n-well.
select top cell
lassign [diobiquad::box_um] - - right top
set mirror [diobiquad::differential_pair -name mirror -origin [list [diobiquad::snap [expr {$right + 4.1}]] 0] \
    {*}$common -load_type pfet -load_wiring mirror -isolation false]

# VDD joined over the top on metal2
select top cell
set top [lindex [diobiquad::box_um] 3]
set bus [list [diobiquad::snap [expr {$top + 0.3}]] [diobiquad::snap [expr {$top + 0.7}]]]
set ends {}
foreach instance {diodes mirror} {
    lassign [dict get [set $instance] vdd box] x1 y1 x2 y2
    set x [diobiquad::snap [expr {($x1 + $x2) / 2.0}]]
    set y [diobiquad::snap [expr {($y1 + $y2) / 2.0}]]
    diobiquad::paint_box via1 [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
    diobiquad::paint_box metal2 [list [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [lindex $bus 1]]
    lappend ends $x
}
set vdd_box [list [expr {[lindex $ends 0] - 0.2}] [lindex $bus 0] [expr {[lindex $ends 1] + 0.2}] [lindex $bus 1]]
diobiquad::paint_box metal2 $vdd_box

# ports
foreach {port instance terminal direction} {
    INP1  diodes ga   input
    INN1  diodes gb   input
    OUTP1 diodes db   output
    OUTN1 diodes da   output
    TAIL1 diodes tail inout
    INP2  mirror ga   input
    INN2  mirror gb   input
    OUT2  mirror db   output
    TAIL2 mirror tail inout
    MIR2  mirror da   inout
    VSS   mirror vss  inout
} {
    set entry [dict get [set $instance] $terminal]
    diobiquad::label_port $port [dict get $entry layer] [dict get $entry box] $direction
}
diobiquad::label_port VDD metal2 $vdd_box inout
