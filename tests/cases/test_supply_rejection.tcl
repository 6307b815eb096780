set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench supply_rejection.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_supply_rejection.[pid]]
file mkdir $work

source [file join [file dirname [info script]] filter_records.tcl]

set tone 1e3
set ripple 10e-3

# Held columns of OUTP and OUTN and the supply. The differential output
# is a tone of the given amplitude and phase, held from each FRAME rise
# until phase 4 and 0.2 V off while phase 4 is high.
proc held_signals {amplitude phase supply t} {
    global frame_period grid vcm vdd tone pi
    set steps [expr {round($frame_period / $grid)}]
    set position [expr {round($t / $grid) % $steps}]
    set instant [expr {[frame_start $t] + $grid / 2 + 0.375 * $frame_period}]
    if {$position == 0} {
        set instant [expr {$instant - $frame_period}]
    }
    set held [expr {$amplitude * sin(2 * $pi * $tone * $instant + $phase)}]
    if {$position == 0 || $position > 3 * $steps / 4} {
        set held [expr {$held + 0.2}]
    }
    set rail [expr {$vdd + $supply * sin(2 * $pi * $tone * $t)}]
    return [list [expr {$vcm + $held / 2}] [expr {$vcm - $held / 2}] $rail]
}

proc record {name amplitude args} {
    global ripple
    set options [dict merge {phase 0.7 supply {} first 300e-6 last 610e-6} $args]
    set supply [dict get $options supply]
    if {$supply eq ""} {
        set supply $ripple
    }
    set signals [list held_signals $amplitude [dict get $options phase] $supply]
    return [filter_record $name $signals {*}[dict remove $options phase supply]]
}

# 100 uV against 10 mV is 40 dB; just past and just inside the limit
set result [run_script [record at40.txt 100e-6]]
check rejection_40db_runs [expr {[lindex $result 0] == 0}]
check rejection_40db [expr {abs([figure $result psrr_db] - 40.0) < 0.01}]
check supply_amplitude [expr {abs([figure $result supply_mv] - 10.0) < 1e-3}]
check short_record_no_dft [expr {![dict exists [lindex $result 1] psrr_dft_db]}]
set past [run_script [record past.txt [expr {100e-6 * 10 ** (0.1 / 20)}]]]
set inside [run_script [record inside.txt [expr {100e-6 * 10 ** (-0.1 / 20)}]]]
check just_past_limit [expr {abs([figure $past psrr_db] - 39.9) < 0.01}]
check just_inside_limit [expr {abs([figure $inside psrr_db] - 40.1) < 0.01}]

# the tone's phase against FRAME does not move the figure
set shifted [run_script [record shifted.txt 100e-6 phase 2.9]]
check phase_free [expr {abs([figure $shifted psrr_db] - 40.0) < 0.01}]

# a record of one tone period gives the DFT too, and it agrees with the fit
set long [run_script [record long.txt 30e-6 first 250e-6 last 1265e-6]]
check dft_printed [expr {abs([figure $long psrr_dft_db] - [figure $long psrr_db]) < 0.01}]
check dft_value [expr {abs([figure $long psrr_dft_db] - 50.46) < 0.01}]

# 60 held samples are needed
check too_few_samples_fail [run_failed [run_script [record short.txt 100e-6 last 590e-6]]]

# no supply tone, missing file, garbled line
check no_supply_tone_fails [run_failed [run_script [record flat_supply.txt 100e-6 supply 0.0]]]
check missing_file_fails [run_failed [run_script [file join $work absent.txt]]]
check garbled_line_fails [run_failed [run_script [record garbled.txt 100e-6 garble 20000]]]

# FRAME that never rises and two phases swapped
check frame_never_rises_fails [run_failed [run_script [record frame_flat.txt 100e-6 flat 1]]]
check phases_swapped_fails [run_failed [run_script [record swapped.txt 100e-6 swap {2 3}]]]

if {!$failed} {
    file delete -force $work
}
exit $failed
