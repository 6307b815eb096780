set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench clock_feedthrough.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_clock_feedthrough.[pid]]
file mkdir $work

source [file join [file dirname [info script]] filter_records.tcl]

# OUTP and OUTN around the common mode with a differential spur at
# 200 kHz and one at 800 kHz, given in dB against 0.5 V, a slow drift
# and a 50 kHz tone, which a window of whole frames rejects
proc spur_signals {first fourth t} {
    global vcm pi
    set a [expr {0.5 * 10 ** ($first / 20.0)}]
    set b [expr {0.5 * 10 ** ($fourth / 20.0)}]
    set d [expr {$a * sin(2 * $pi * 200e3 * $t + 0.4) + $b * cos(2 * $pi * 800e3 * $t - 1.1)
        + 1e-3 * sin(2 * $pi * 50e3 * $t)}]
    return [list [expr {$vcm + $d / 2}] [expr {$vcm - $d / 2}]]
}

proc record {name first fourth args} {
    set options [dict merge {first 150e-6 last 200e-6} $args]
    return [filter_record $name [list spur_signals $first $fourth] {*}$options]
}

# each spur read alone, and the greater of the two in both orders
set result [run_script [record both.txt -70.0 -80.0]]
check spurs_run [expr {[lindex $result 0] == 0}]
check spur_200k_value [expr {abs([figure $result spur_200k_db] + 70.0) < 0.01}]
check spur_800k_value [expr {abs([figure $result spur_800k_db] + 80.0) < 0.01}]
check greater_first [expr {abs([figure $result spur_db] + 70.0) < 0.01}]
set reversed [run_script [record reversed.txt -80.0 -70.0]]
check greater_fourth [expr {abs([figure $reversed spur_db] + 70.0) < 0.01}]

# just past and just inside the -60 dB limit
set past [run_script [record past.txt -59.9 -90.0]]
set inside [run_script [record inside.txt -60.1 -90.0]]
check just_past_limit [expr {abs([figure $past spur_db] + 59.9) < 0.01}]
check just_inside_limit [expr {abs([figure $inside spur_db] + 60.1) < 0.01}]

# eight whole frames are needed
check too_few_frames_fail [run_failed [run_script [record short.txt -70.0 -80.0 last 190e-6]]]

# missing file, garbled line, FRAME that never rises, phases swapped
check missing_file_fails [run_failed [run_script [file join $work absent.txt]]]
check garbled_line_fails [run_failed [run_script [record garbled.txt -70.0 -80.0 garble 7000]]]
check frame_never_rises_fails [run_failed [run_script [record frame_flat.txt -70.0 -80.0 flat 1]]]
check phases_swapped_fails [run_failed [run_script [record swapped.txt -70.0 -80.0 swap {1 4}]]]

if {!$failed} {
    file delete -force $work
}
exit $failed
