# writes the netlist of one array case to standard output: every unit of
# each capacitor, a differential one as two halves of opposite orientation
if {[llength $argv] != 1} {
    puts stderr "usage: capacitor_array_case_netlist.tcl CELL"
    exit 1
}
set cell [lindex $argv 0]
source [file join [file dirname [info script]] capacitor_array_cases.tcl]
if {![dict exists $array_cases $cell]} {
    puts stderr "capacitor_array_case_netlist: no case $cell"
    exit 1
}
set w [dict get $array_unit w]
set l [dict get $array_unit l]

set ports {}
set lines {}
foreach entry [dict get $array_cases $cell capacitors] {
    if {[llength $entry] == 3} {
        lassign $entry name count nets
        lassign $nets first second
        set halves [list ${name}p [expr {$count / 2}] $first $second \
            ${name}n [expr {$count / 2}] $second $first]
    } else {
        lassign $entry name count top lower
        set halves [list $name $count $top $lower]
    }
    foreach {half units top lower} $halves {
        lappend lines "* $half"
        for {set k 1} {$k <= $units} {incr k} {
            lappend lines "X${half}_$k $top $lower sky130_fd_pr__cap_mim_m3_1 W=$w L=$l"
        }
        lappend ports $top $lower
    }
}
puts "* capacitor array case $cell, written by tests/cases/capacitor_array_case_netlist.tcl"
puts ".subckt $cell [lsort -unique [concat $ports VSS]]"
puts [join $lines \n]
puts ".ends"
