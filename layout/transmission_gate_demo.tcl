set switch_size [dict get $sizes transmission_gate_demo switch]
set inverter_size [dict get $sizes transmission_gate_demo inverter]

set switch [diobiquad::transmission_gate -name switch -origin {0 0} -wiring switch \
    -w [dict get $switch_size w] -l [dict get $switch_size l] \
    -fingers [dict get $switch_size fingers]]

# inverter row on top, its n-well against that of the switch
select top cell
set row_top [lindex [diobiquad::box_um] 3]
set inverter [diobiquad::transmission_gate -name inverter -origin [list 0 $row_top] -wiring inverter \
    -w [dict get $inverter_size w] -l [dict get $inverter_size l] \
    -fingers [dict get $inverter_size fingers]]

# supplies joined up the outer ring sides
foreach net {vss vdd} {
    lassign [dict get $switch $net box] x1 - x2 y1
    lassign [dict get $inverter $net box] u1 y2 u2 -
    set jog_bottom [diobiquad::snap [expr {$row_top - 0.16}]]
    set jog_top [diobiquad::snap [expr {$row_top + 0.16}]]
    diobiquad::paint_box metal1 [list $x1 $y1 $x2 $jog_top]
    diobiquad::paint_box metal1 [list [expr {min($x1, $u1)}] $jog_bottom [expr {max($x2, $u2)}] $jog_top]
    diobiquad::paint_box metal1 [list $u1 $jog_bottom $u2 $y2]
}

# ports
foreach {port instance terminal direction} {
    A   switch   a   inout
    B   switch   b   inout
    CK  switch   gn  input
    CKB switch   gp  input
    IN  inverter in  input
    OUT inverter out output
    VDD switch   vdd inout
    VSS switch   vss inout
} {
    set entry [dict get [set $instance] $terminal]
    diobiquad::label_port $port [dict get $entry layer] [dict get $entry box] $direction
}
