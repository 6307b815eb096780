set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root design check_core.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_check_core.[pid]]
file mkdir $work

source [file join [file dirname [info script]] check.tcl]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set fixture [slurp [file join $root bench core_fixture.spice]]
set capacitors [slurp [file join $root bench core_capacitors.spice]]
set core [slurp [file join $root netlist biquad_core.spice]]
set filter [slurp [file join $root netlist biquad_lpf.spice]]
set ring [slurp [file join $root netlist clock_ring.spice]]

proc status {fixture capacitors core filter} {
    global script ring
    return [catch {exec tclsh $script [write fixture.spice $fixture] [write capacitors.spice $capacitors] \
        [write core.spice $core] [write clock_ring.spice $ring] [write biquad_lpf.spice $filter] 2>@1}]
}
proc mutated {text from to} {
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "test case does not apply: $from"
    }
    return $changed
}

check committed_agree [expr {[status $fixture $capacitors $core $filter] == 0}]

# the filter with two phases crossed between ring and core
set crossed [mutated $filter "XCORE INP INN OUTP OUTN IBIAS P1 P1B P2 P2B P3 P3B P4 P4B" \
    "XCORE INP INN OUTP OUTN IBIAS P1 P1B P4 P4B P3 P3B P2 P2B"]
check phases_crossed_fail [expr {[status $fixture $capacitors $core $crossed] != 0}]
check union_crossed_fail [expr {[status $fixture $capacitors $core \
    [mutated $filter "P13 P13B P234 P234B\n+ VDD VSS biquad_core" "P234 P234B P13 P13B\n+ VDD VSS biquad_core"]] != 0}]

# a Cs2 unit on the Cs1 net, a unit turned round, a switch on the wrong phase
check unit_moved_fail [expr {[status $fixture $capacitors [mutated $core "Xcs2_p1 S2P VSS" "Xcs2_p1 S1P VSS"] $filter] != 0}]
check unit_turned_fail [expr {[status $fixture $capacitors [mutated $core "Xci1_n1 XAN L1N" "Xci1_n1 L1N XAN"] $filter] != 0}]
check switch_phase_fail [expr {[status [mutated $fixture "X6 S2 YA P2 P2B" "X6 S2 YA P4 P4B"] $capacitors $core $filter] != 0}]
check unit_size_fail [expr {[status $fixture [mutated $capacitors "Xhold_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=6.28" \
    "Xhold_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=6.2"] $core $filter] != 0}]
check buffer_bias_fail [expr {[status $fixture $capacitors [mutated $core "XB2 B2IP B2IN B2OP B2ON IBIAS" "XB2 B2IP B2IN B2OP B2ON VDD"] $filter] != 0}]

# a device more on either side
set extra "Xswitch_p15n XAP P1 S1P VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5\n.ends"
check extra_switch_fail [expr {[status $fixture $capacitors [mutated $core ".ends" $extra] $filter] != 0}]

# the same width written another way agrees
check width_written_alike [expr {[status $fixture $capacitors [string map {"W=1.0 L=0.5" "W=1 L=0.50"} $core] $filter] == 0}]

# missing and garbled input
check missing_core_fails [expr {[catch {exec tclsh $script [file join $work fixture.spice] [file join $work capacitors.spice] \
    [file join $work absent.spice] [file join $work clock_ring.spice] [file join $work biquad_lpf.spice] 2>@1}] != 0}]
check ring_without_subckt_fails [expr {[catch {exec tclsh $script [file join $work fixture.spice] [file join $work capacitors.spice] \
    [file join $work core.spice] [write other.spice ".subckt other A\nXA A A model\n.ends\n"] [file join $work biquad_lpf.spice] 2>@1}] != 0}]
check core_without_ends_fails [expr {[status $fixture $capacitors [mutated $core ".ends" ""] $filter] != 0}]
check garbled_width_fails [expr {[status $fixture $capacitors [mutated $core "Xswitch_p1n INP P234 S1P VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0" \
    "Xswitch_p1n INP P234 S1P VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.O"] $filter] != 0}]

if {!$failed} {
    file delete -force $work
}
exit $failed
