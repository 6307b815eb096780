set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench noise.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_noise_netlist.[pid]]
file mkdir $work

source [file join [file dirname [info script]] check.tcl]
source [file join $root bench noise_netlist.tcl]
source [file join $root design sizes.tcl]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
proc mutated {text from to} {
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "test case does not apply: $from"
    }
    return $changed
}
proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# The cells as signoff supplies them, and a kit whose unit of 6.28 um is
# 2.0 fF/um2 times 6.255 um squared plus 0.19 fF/um around it: 83.0 fF.
set cells [join [list [slurp [file join $root netlist clock_ring.spice]] [slurp [file join $root netlist buffer.spice]] \
    [slurp [file join $root netlist biquad_core.spice]] [slurp [file join $root netlist biquad_lpf.spice]]] \n]
set kit [write kit.spice ".param\n+ camimc=  2.00e-15  ; per um2\n+ cpmimc = 0.19e-15\n+ tol_m3 = 0.0\n"]
set models [write models.spice ".model x r\n+ sw_m3_dw = 9.9u\n+ m3_dw = -0.025u\n"]
set header [write header.spice ".include $models\n.include \"$kit\"\n.temp 27\n"]
set unit [noise_netlist::unit_capacitance $header 6.28 6.28]
check unit_hand_value [near $unit 83.0035e-15 1e-5]

# hand values of the loops at 27 C, with Csw of 16.6 fF
set sources [noise_netlist::sources [noise_netlist::capacitances $capacitors $unit] 27]
set loops [dict create]
foreach source $sources {
    lassign $source name switch stem phase capacitance variance
    dict set loops $name [list $capacitance $variance]
}
check eleven_events [expr {[llength $sources] == 11}]
check input_sigma [near [expr {sqrt([lindex [dict get $loops input_cs1] 1])}] 91.22e-6 1e-3]
check share_series [near [lindex [dict get $loops share_cs2_yb] 0] [expr {415.0e-15 * 348.6e-15 / 763.6e-15}] 1e-3]
check release_series [near [lindex [dict get $loops release_b1_xb] 0] [expr {16.6e-15 * 1826.0e-15 / 1842.6e-15}] 1e-3]
check b2_release_left_out [expr {![dict exists $loops release_b2_ya] && ![dict exists $loops release_b2_yb]}]
check hold_sample [near [lindex [dict get $loops sample_hold] 0] 332.0e-15 1e-3]

# the committed netlist takes 20 sources, each between its net and its gate
set result [noise_netlist::insert $cells $sources 4.575e-6 5e-6 1.0]
check units_agree [expr {[catch {noise_netlist::check_units $cells $capacitors}] == 0}]
check twenty_sources [expr {[regexp -all -line {^Bnoise_} $result] == 20}]
check input_source [regexp -line {^Bnoise_p1 INP noise_p1 V=v\(smooth_p1\)\*v\(window_p1\)$} $result]
check window_before_draw [regexp -line {^Vwindow_n3 window_n3 0 pulse\(0 1 5.795e-06 20n 20n 1.16u 5e-06\)$} $result]
check input_gate_moved [expr {[regexp -line {^Xswitch_p1n noise_p1 P234 S1P } $result]
    && [regexp -line {^Xswitch_p1p noise_p1 P234B S1P } $result]}]
check share_gate_moved [regexp -line {^Xswitch_n7n noise_n7 P4 YBN } $result]
check other_gate_kept [regexp -line {^Xswitch_p5n noise_p5 P13 S2P } $result]
check twice_a_frame [regexp -line {^Vdraw_p5 draw_p5 0 dc 0 trrandom\(2 2.5e-06 4.625e-06 } $result]
check phase_four_delay [regexp -line {^Vdraw_n4 draw_n4 0 dc 0 trrandom\(2 5e-06 8.325e-06 } $result]
check b2_gate_kept [regexp -line {^Xswitch_p9p YBP PBB B2IP VDD } $result]
check sources_inside_core [regexp {\.subckt biquad_core[^.]*(\n[^.][^\n]*)*\nBnoise_n1 [^\n]*\n\.ends} $result]
set quiet [noise_netlist::insert $cells $sources 4.575e-6 5e-6 0.0]
check quiet_sources_zero [expr {[regexp -all -line {^Vdraw_\S+ \S+ 0 dc 0 trrandom\(2 \S+ \S+ 0 0\)$} $quiet] == 20}]

# a switch missing or on another net, the core missing
proc refused {script} {
    return [expr {[catch {uplevel 1 $script}] != 0}]
}
set missing [mutated $cells "Xswitch_p7p S2P P4B YBP VDD" "Xother_p7p S2P P4B YBP VDD"]
check switch_missing_fails [refused {noise_netlist::insert $missing $sources 4.575e-6 5e-6 1.0}]
set moved [mutated $cells "Xswitch_n12n B2ON P2 S3N" "Xswitch_n12n B1ON P2 S3N"]
check switch_moved_fails [refused {noise_netlist::insert $moved $sources 4.575e-6 5e-6 1.0}]
set renamed [mutated $cells ".subckt biquad_core" ".subckt biquad_half"]
check core_missing_fails [refused {noise_netlist::insert $renamed $sources 4.575e-6 5e-6 1.0}]

# units that the sizes file does not hold
set short [mutated $cells "Xcs2_p5 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28\n" ""]
check unit_missing_fails [refused {noise_netlist::check_units $short $capacitors}]
set wide [mutated $cells "Xci4_n1 YBN YBP sky130_fd_pr__cap_mim_m3_1 W=6.28" "Xci4_n1 YBN YBP sky130_fd_pr__cap_mim_m3_1 W=6.3"]
check unit_size_fails [refused {noise_netlist::check_units $wide $capacitors}]

# a kit parameter missing, unreadable or garbled
set bare [write bare.spice ".include $models\n"]
check kit_parameter_missing_fails [refused {noise_netlist::unit_capacitance $bare 6.28 6.28}]
set absent [write absent.spice ".include [file join $work nothing.spice]\n"]
check kit_file_missing_fails [refused {noise_netlist::unit_capacitance $absent 6.28 6.28}]
set garbled [write garbled.spice ".include [write kit2.spice "+ camimc = 2.0x\n"]\n"]
check kit_value_garbled_fails [refused {noise_netlist::kit_parameter $garbled camimc}]

# The command exits non-zero when ngspice fails or reports an error, and
# when the switches are not found.
set folder [file join $work run]
file mkdir $folder
set netlist [write cells.spice $cells]
proc command {netlist ngspice} {
    global script folder header work env
    set bin [file join $work bin]
    file mkdir $bin
    write bin/ngspice "#!/bin/sh\n$ngspice\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set saved [array get env]
    set env(PATH) "$bin:$env(PATH)"
    array set env [list SIGNOFF_DIR $folder SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header SIGNOFF_TEMP 27]
    set status [catch {exec tclsh $script 64 2>@1} output]
    array unset env
    array set env $saved
    return $status
}
check ngspice_exit_fails [expr {[command $netlist "exit 1"] != 0}]
check ngspice_error_fails [expr {[command $netlist "echo 'doAnalyses: TRAN:  Timestep too small'"] != 0}]
check ngspice_silent_fails [expr {[command $netlist "exit 0"] != 0}]
check command_switch_missing_fails [expr {[command [write missing.spice $missing] "exit 0"] != 0}]
check command_writes_sources [expr {[file exists [file join $folder noise_cells.spice]]
    && [file exists [file join $folder quiet_cells.spice]]}]

if {!$failed} {
    file delete -force $work
}
exit $failed
