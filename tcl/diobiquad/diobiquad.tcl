namespace eval diobiquad {
    variable grid 0.005
    namespace export transmission_gate differential_pair guard_ring capacitor_array
}

# named parameters
#
# spec is a list of {name kind default check}, where kind is one of
#   real  check {min max}      a length in um or a plain number
#   int   check {min max}
#   enum  check {choice ...}
#   bool  check {}
#   text  check {}             a net or instance name, no white space
#   point check {}             {x y} in um
#   box   check {}             {llx lly urx ury} in um, of non-zero size
#   sides check {choice ...}   a list of distinct choices, at least one
#   list  check {}             a Tcl list, checked by the generator
# A value given as "" for a parameter without a default is an error.
proc diobiquad::options {caller spec arglist} {
    set names {}
    set values [dict create]
    foreach entry $spec {
        lassign $entry name kind default check
        lappend names -$name
        dict set values $name $default
    }
    if {[llength $arglist] % 2 != 0} {
        error "$caller: parameters come in -name value pairs, got \"$arglist\""
    }
    foreach {key value} $arglist {
        if {[lsearch -exact $names $key] < 0} {
            error "$caller: unknown parameter $key, accepted: [join $names {, }]"
        }
        dict set values [string range $key 1 end] $value
    }
    foreach entry $spec {
        lassign $entry name kind default check
        set value [dict get $values $name]
        if {$value eq ""} {
            error "$caller: parameter -$name is required"
        }
        switch -- $kind {
            real {
                lassign $check low high
                if {![string is double -strict $value] || $value < $low || $value > $high} {
                    error "$caller: parameter -$name is \"$value\", accepted range $low to $high"
                }
                if {![diobiquad::on_grid $value]} {
                    error "$caller: parameter -$name is \"$value\", which is off the $diobiquad::grid um grid"
                }
            }
            int {
                lassign $check low high
                if {![string is integer -strict $value] || $value < $low || $value > $high} {
                    error "$caller: parameter -$name is \"$value\", accepted range $low to $high"
                }
            }
            enum {
                if {[lsearch -exact $check $value] < 0} {
                    error "$caller: parameter -$name is \"$value\", accepted values: [join $check {, }]"
                }
            }
            bool {
                if {![string is boolean -strict $value]} {
                    error "$caller: parameter -$name is \"$value\", accepted values: true, false"
                }
            }
            text {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_\[\]]*$} $value]} {
                    error "$caller: parameter -$name is \"$value\", accepted: a name of letters, digits and underscores"
                }
            }
            point {
                if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]] \
                        || ![string is double -strict [lindex $value 1]] \
                        || ![diobiquad::on_grid [lindex $value 0]] \
                        || ![diobiquad::on_grid [lindex $value 1]]} {
                    error "$caller: parameter -$name is \"$value\", accepted: {x y} in um on the $diobiquad::grid um grid"
                }
            }
            box {
                if {![diobiquad::is_box $value]} {
                    error "$caller: parameter -$name is \"$value\", accepted: {llx lly urx ury} in um on the $diobiquad::grid um grid, with urx > llx and ury > lly"
                }
            }
            sides {
                if {![diobiquad::is_subset $value $check]} {
                    error "$caller: parameter -$name is \"$value\", accepted: a list of distinct values from [join $check {, }]"
                }
            }
            list {
                if {![string is list $value]} {
                    error "$caller: parameter -$name is \"$value\", accepted: a Tcl list"
                }
            }
            default {
                error "$caller: parameter -$name has an unknown kind $kind"
            }
        }
    }
    return $values
}

proc diobiquad::is_box {value} {
    if {![string is list $value] || [llength $value] != 4} {
        return 0
    }
    foreach v $value {
        if {![string is double -strict $v] || ![diobiquad::on_grid $v]} {
            return 0
        }
    }
    lassign $value x1 y1 x2 y2
    return [expr {$x2 > $x1 && $y2 > $y1}]
}

proc diobiquad::is_subset {value choices} {
    if {![string is list $value] || [llength $value] == 0
            || [llength [lsort -unique $value]] != [llength $value]} {
        return 0
    }
    foreach v $value {
        if {[lsearch -exact $choices $v] < 0} {
            return 0
        }
    }
    return 1
}

proc diobiquad::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# round a length in um to the manufacturing grid
proc diobiquad::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# terminals
#
# A generator returns a dictionary of its terminals. Each value is a
# dictionary with the keys net, layer and box ({llx lly urx ury} in um).
proc diobiquad::terminal {net layer box} {
    set short {m1 metal1 m2 metal2 m3 metal3 li locali}
    if {[dict exists $short $layer]} {
        set layer [dict get $short $layer]
    }
    return [dict create net $net layer $layer box [lmap v $box {diobiquad::snap $v}]]
}

# geometry in um

proc diobiquad::set_box {box} {
    lassign [lmap v $box {diobiquad::snap $v}] x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc diobiquad::paint_box {layer box} {
    diobiquad::set_box $box
    paint $layer
}

# the current box in um
proc diobiquad::box_um {} {
    set scale [expr {[cif scale out] * 1.0}]
    return [lmap v [box values] {diobiquad::snap [expr {$v * $scale}]}]
}

# label a port on a metal box of the edit cell
proc diobiquad::label_port {name layer box {direction inout}} {
    diobiquad::set_box $box
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::port make
    magic::port $name class $direction
}

# name a net with a label that is not a port
proc diobiquad::label_net {name layer box} {
    diobiquad::set_box $box
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
}

# devices from the kit's generators

# Generate a g5v0d10v5 device of the given kind (nfet or pfet) to the right
# of everything in the edit cell, so that no neighbour enters its
# measurement, and measure it: its cell box, the union of its gates and its
# body (diffusion, poly, local interconnect and metal1), all in um.
proc diobiquad::device {kind instance parameters} {
    select top cell
    set spare [diobiquad::snap [expr {max([lindex [diobiquad::box_um] 2], 0) + 10}]]
    diobiquad::set_box [list $spare 0 $spare 0]
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $instance {*}$parameters
    select cell $instance
    set cell [diobiquad::box_um]
    set device [dict create instance $instance cell $cell]
    set layers [dict get {
        nfet {gate mvnfet body mvndiff,mvnfet,poly,locali,metal1}
        pfet {gate mvpfet body mvpdiff,mvpfet,poly,locali,metal1}
    } $kind]
    set scale [expr {[cif scale out] * 1.0}]
    dict for {key layer} $layers {
        select clear
        diobiquad::set_box $cell
        select area $layer
        dict set device $key [lmap v [select bbox] {diobiquad::snap [expr {$v * $scale}]}]
    }
    select clear
    return $device
}

# Move a measured device so that the box under key starts at x y.
proc diobiquad::place {device key x y} {
    lassign [dict get $device $key] left bottom
    set dx [diobiquad::snap [expr {$x - $left}]]
    set dy [diobiquad::snap [expr {$y - $bottom}]]
    lassign [dict get $device cell] cell_left cell_bottom
    select cell [dict get $device instance]
    move to [diobiquad::snap [expr {$cell_left + $dx}]]um [diobiquad::snap [expr {$cell_bottom + $dy}]]um
    select clear
    foreach key {cell gate body} {
        lassign [dict get $device $key] x1 y1 x2 y2
        dict set device $key [lmap v [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {diobiquad::snap $v}]
    }
    return $device
}
