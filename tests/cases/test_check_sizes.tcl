set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root design check_sizes.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_check_sizes.[pid]]
file mkdir $work

set sizes_text {
set sizes {
    demo {
        pair {w 1.0 l 16.0 fingers 2}
        tail {w 1.0 l 2.0 fingers 1}
    }
    bank {
        cs1 {w 6.0 l 6.0 fingers 1 count 2}
    }
}
}

set netlist_text {* demo
.subckt demo A B T VSS
Xpair_a1 A B T T sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=16.0
Xpair_a2 A B T T sky130_fd_pr__nfet_g5v0d10v5
+ W=1.0 L=16.0
Xtail_1 T B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=2.0
.ends
}

proc status {netlist sizes} {
    global script
    return [catch {exec tclsh $script $netlist $sizes 2>@1}]
}

source [file join [file dirname [info script]] check.tcl]

set sizes [write sizes.tcl $sizes_text]
check agrees [expr {[status [write good.spice $netlist_text] $sizes] == 0}]

# W off by 1 ppm of the value is within rounding; 10 ppm is not
check within_rounding [expr {[status [write near.spice [string map {"W=1.0 L=2.0" "W=1.000001 L=2.0"} $netlist_text]] $sizes] == 0}]
check just_past_rounding [expr {[status [write past.spice [string map {"W=1.0 L=2.0" "W=1.00001 L=2.0"} $netlist_text]] $sizes] != 0}]

check wrong_length [expr {[status [write length.spice [string map {"L=16.0\n+" "L=15.0\n+" "+ W=1.0 L=16.0" "+ W=1.0 L=15.0"} $netlist_text]] $sizes] != 0}]
check unknown_group [expr {[status [write group.spice [string map {Xtail_1 Xmirror_1} $netlist_text]] $sizes] != 0}]
check unnamed_device [expr {[status [write unnamed.spice [string map {Xtail_1 Xtail} $netlist_text]] $sizes] != 0}]
check fingers_multiple [expr {[status [write fingers.spice [string map {"Xpair_a2 A B T T sky130_fd_pr__nfet_g5v0d10v5\n+ W=1.0 L=16.0\n" ""} $netlist_text]] $sizes] != 0}]
check group_without_device [expr {[status [write nogroup.spice [string map {"Xtail_1 T B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=2.0\n" ""} $netlist_text]] $sizes] != 0}]
check missing_width [expr {[status [write nowidth.spice [string map {"W=1.0 L=2.0" "L=2.0"} $netlist_text]] $sizes] != 0}]
check garbled_width [expr {[status [write garbled.spice [string map {"W=1.0 L=2.0" "W=1.O L=2.0"} $netlist_text]] $sizes] != 0}]
check unknown_cell [expr {[status [write cell.spice [string map {".subckt demo" ".subckt other"} $netlist_text]] $sizes] != 0}]
check no_subckt [expr {[status [write empty.spice "* nothing\n"] $sizes] != 0}]
# several subcircuits in one file, each against its own entry
set bank_text {
.subckt bank A VSS
Xcs1_1 A VSS sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0
Xcs1_2 A VSS sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0
.ends
.subckt top A B T VSS
XD A B T VSS demo
XK A VSS bank
.ends
}
check several_subcircuits [expr {[status [write several.spice $netlist_text$bank_text] $sizes] == 0}]
check count_short [expr {[status [write short.spice [string map {"Xcs1_2 A VSS sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0\n" ""} $netlist_text$bank_text]] $sizes] != 0}]
check count_over [expr {[status [write over.spice [string map {"Xcs1_2 " "Xcs1_3 A VSS sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0\nXcs1_2 "} $netlist_text$bank_text]] $sizes] != 0}]
check second_cell_checked [expr {[status [write second.spice [string map {"W=6.0 L=6.0\n.ends" "W=6.0 L=5.0\n.ends"} $netlist_text$bank_text]] $sizes] != 0}]
check device_in_unknown_cell [expr {[status [write device.spice [string map {"XK A VSS bank" "XK A VSS sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0"} $netlist_text$bank_text]] $sizes] != 0}]
check missing_ends [expr {[status [write ends.spice [string range $netlist_text 0 [string last .ends $netlist_text]-1]] $sizes] != 0}]
check nested_subckt [expr {[status [write nested.spice [string map {".ends\n" ""} $netlist_text]$bank_text] $sizes] != 0}]
check assembly_only [expr {[status [write assembly.spice ".subckt top A VSS\nXK A VSS bank\n.ends\n"] $sizes] == 0}]
check empty_subckt [expr {[status [write hollow.spice ".subckt top A VSS\n.ends\n"] $sizes] != 0}]

check missing_netlist [expr {[status [file join $work absent.spice] $sizes] != 0}]
check missing_sizes [expr {[status [file join $work good.spice] [file join $work absent.tcl]] != 0}]
check garbled_sizes [expr {[status [file join $work good.spice] [write bad.tcl "set sizes \{demo"]] != 0}]

if {!$failed} {
    file delete -force $work
}
exit $failed
