set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench cost.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_cost.[pid]]
file mkdir $work

source [file join [file dirname [info script]] check.tcl]

proc rusage {iterations points seconds} {
    return "Total iterations = [expr {$iterations + 40}]\n\nTransient iterations = $iterations\n\nTransient timepoints = [expr {$points + 900}]\n\nAccepted timepoints = $points\n\nTotal analysis time (seconds) = $seconds\n"
}
set filter [write filter.log "ngspice banner\n[rusage 50000 11000 30.0]"]
set core [write core.log "ngspice banner\n[rusage 10000 4000 6.0]"]

# ratios by hand: 30 s over 6 s, 11000 points over 4000, 50000 over 10000
set result [run_script -logs $filter $core]
check ratio_hand_value [expr {[near $result cost_ratio 5.0 1e-9] && [near $result points_ratio 2.75 1e-9]
    && [near $result iterations_ratio 5.0 1e-9] && [near $result filter_cpu_s 30.0 1e-9]
    && [near $result core_points 4000 0]}]
check ratio_in_order [near [run_script -logs $core $filter] cost_ratio 0.2 1e-9]

# a log without each counter, with one twice, garbled or zero
foreach {name text} [list \
    missing_points [string map {"Accepted timepoints" "Rejected timepoints"} [rusage 50000 11000 30.0]] \
    missing_time [string map {"Total analysis time (seconds)" "Total load time (seconds)"} [rusage 50000 11000 30.0]] \
    twice "[rusage 50000 11000 30.0][rusage 50000 11000 30.0]" \
    garbled [string map {"= 11000" "= 11k0"} [rusage 50000 11000 30.0]] \
    zero [string map {"= 30.0" "= 0"} [rusage 50000 11000 30.0]] \
    empty ""] {
    check refuses_$name [refused [run_script -logs [write $name.log $text] $core]]
}
check refuses_missing_log [refused [run_script -logs [file join $work none.log] $core]]
check refuses_one_log [refused [run_script -logs $filter]]

# deck and ring procedures in a child tclsh, since a refusal exits
proc child {body} {
    global root work
    set path [file join $work child.tcl]
    set channel [open $path w]
    puts $channel "source [file join $root bench sampled.tcl]\nsource [file join $root bench cost_decks.tcl]\n$body"
    close $channel
    set status [catch {exec tclsh $path 2>@1} output]
    return [list $status {} $output]
}

# the deck cut to 40 us with rusage, corner parameters left to the header
set deck [write deck.sp "* title\n.param vdd={vdd} vcm={vcm} load=20f\nV1 A 0 {vdd}\n.control\ntran 10n 1.31m 300u 20n\nwrdata out.txt v(a)\n.endc\n.end\n"]
lassign [child "puts \[short_deck $deck header.spice cells.spice\]"] status - text
set lines [split $text \n]
check deck_cut [expr {$status == 0 && "tran 10n 4e-05 0 20n" in $lines
    && [lsearch -glob $lines rusage*] >= 0 && [lsearch -glob $lines wrdata*] < 0}]
check deck_parameters [expr {".param load=20f" in $lines && [lsearch -glob $lines "*vdd=\{vdd\}*"] < 0
    && [lindex $lines 1] eq ".include \"header.spice\""}]
check refuses_no_tran [refused [child "short_deck [write none.sp "* title\n.control\n.endc\n.end\n"] h c"]]
check refuses_two_tran [refused [child "short_deck [write two.sp "* title\n.control\ntran 1n 1u\ntran 1n 2u\n.endc\n"] h c"]]

# stages of the ring: each keeps its own lines and those of the stages
# before it, and other cells whole
set cells {.subckt other A B
Xinner A B cell
.ends
.subckt clock_ring CLK P1 VDD VSS
Xinput_1n CKB CLK VSS VSS nfet
Xlogic_c1n CK CKB VSS VSS nfet
XFF1 Q2B Q1 Q1B CK CKB VDD VSS ring_flip_flop
XD1 Q1 D1 D1B VDD VSS ring_delay
XP1 Q1 D2 P1 P1B VDD VSS ring_nor
Xlogic_f1n FRAME P1B VSS VSS nfet
.ends}
set kept {}
foreach stage {source input flip_flops delays decoders} {
    lassign [child "puts \[stage_cells [list $cells] $stage\]"] status - text
    lappend kept [llength [lsearch -all -regexp [split $text \n] {^X(input|logic|FF|D|P)}]]
    if {$status != 0 || [lsearch [split $text \n] "Xinner A B cell"] < 0} {lappend kept fault}
}
check stages_cumulative [expr {$kept eq {0 2 3 4 6}}]
check refuses_unknown_stage [refused [child "stage_cells [list [string map {XD1 XQ1} $cells]] decoders"]]

file delete -force $work
exit $failed
