proc fail {message} {
    puts stderr "check_sizes: $message"
    exit 1
}

source [file join [file dirname [info script]] spice_lines.tcl]

proc equal {a b} {
    return [expr {abs($a - $b) <= 1e-9 + 1e-6 * abs($b)}]
}

if {[llength $argv] != 2} {
    fail "usage: check_sizes.tcl NETLIST SIZES"
}
lassign $argv netlist sizes_file

if {![file readable $sizes_file]} {
    fail "cannot read $sizes_file"
}
if {[catch {source $sizes_file} message] || ![info exists sizes]} {
    fail "$sizes_file does not define the dict sizes: $message"
}
if {[catch {dict size $sizes}]} {
    fail "$sizes_file: sizes is not a dict"
}

# kit devices of each subcircuit, as {cell {group count ...} ...}
set cells [dict create]
set instances [dict create]
set cell ""
foreach line [read_lines $netlist] {
    set words [regexp -all -inline {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
        if {$cell ne ""} {
            fail "$netlist: .subckt [lindex $words 1] inside $cell"
        }
        set cell [lindex $words 1]
        if {[dict exists $cells $cell]} {
            fail "$netlist: $cell is defined twice"
        }
        dict set cells $cell [dict create]
        continue
    }
    if {$keyword eq ".ends"} {
        if {$cell eq ""} {
            fail "$netlist: .ends outside a .subckt"
        }
        set cell ""
        continue
    }
    if {[string index $keyword 0] ne "x" || $cell eq ""} {
        continue
    }

    # devices of the kit, not instances of other cells
    set model ""
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[string match sky130_fd_pr__* $word]} {
            set model $word
        }
    }
    if {$model eq ""} {
        dict set instances $cell 1
        continue
    }

    if {![dict exists $sizes $cell]} {
        fail "$netlist: cell $cell has no entry in $sizes_file"
    }
    set name [lindex $words 0]
    if {![regexp {^[Xx]([A-Za-z0-9]+)_[A-Za-z0-9]+$} $name -> group]} {
        fail "$netlist: device $name is not named X<group>_<index>"
    }
    if {![dict exists $sizes $cell $group]} {
        fail "$netlist: device $name: group $group has no entry for $cell in $sizes_file"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            fail "$netlist: device $name has no [string toupper $key]"
        }
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            fail "$netlist: device $name: [string toupper $key]=$value is not a number in um"
        }
        set expected [dict get $sizes $cell $group $key]
        if {![equal $value $expected]} {
            fail "$netlist: device $name: [string toupper $key]=$value, sizes give $expected"
        }
    }
    set counts [dict get $cells $cell]
    dict incr counts $group
    dict set cells $cell $counts
}

if {$cell ne ""} {
    fail "$netlist: $cell has no .ends"
}
if {[dict size $cells] == 0} {
    fail "$netlist: no .subckt found"
}

# A subcircuit of other cells alone needs no entry in the sizes file.
dict for {cell counts} $cells {
    if {[dict size $counts] == 0 && ![dict exists $sizes $cell]} {
        if {![dict exists $instances $cell]} {
            fail "$netlist: $cell holds no device and no instance"
        }
        puts "$cell: instances of other cells only"
        continue
    }
    if {![dict exists $sizes $cell]} {
        fail "$netlist: cell $cell has no entry in $sizes_file"
    }
    foreach group [dict keys [dict get $sizes $cell]] {
        if {![dict exists $counts $group]} {
            fail "$netlist: group $group of $cell has no device"
        }
        set count [dict get $counts $group]
        set entry [dict get $sizes $cell $group]
        if {[dict exists $entry count] && $count != [dict get $entry count]} {
            fail "$netlist: group $group of $cell has $count devices, sizes give [dict get $entry count]"
        }
        set fingers [dict get $entry fingers]
        if {$count % $fingers != 0} {
            fail "$netlist: group $group of $cell has $count devices, not a multiple of $fingers fingers"
        }
        puts "$cell $group: $count devices agree with $sizes_file"
    }
}
