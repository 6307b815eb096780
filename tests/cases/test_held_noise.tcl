set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench held_noise.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_held_noise.[pid]]
file mkdir $work

set period 5e-6
set vdd 3.3
set pi [expr {acos(-1)}]

source [file join [file dirname [info script]] check.tcl]

proc refused {result} {
    return [expr {[lindex $result 0] != 0}]
}
proc figure {result name} {
    set figures [lindex $result 1]
    if {[lindex $result 0] != 0 || ![dict exists $figures $name]} {
        return NaN
    }
    return [dict get $figures $name]
}
proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Synthetic wrdata of the held output, the input, FRAME and phases 1 to 4
# over frames whole frames. Phase j rises and falls at the given fractions
# of a period after the frame starts, less 25 ns for a fall. The held value of frame n
# is the sum of the tones {bin amplitude} over the frames, true until
# phase 4 rises and wrong in phase 4. Before step frames it is held_before
# times (-1)^n, and the input steps by 0.4 V half a CLK period into that
# frame.
proc write_record {name frames args} {
    global period vdd pi work
    set options [dict merge {
        offset 0.41e-6 tones {} step -1 held_before 0.0 input_move 0.0
        frame_high {} swap 0 garble -1 rises {0.0 0.25 0.5 0.75} falls {0.25 0.5 0.75 1.0}
    } $args]
    dict with options {}
    if {$frame_high eq ""} {
        set frame_high $vdd
    }
    set path [file join $work $name]
    set channel [open $path w]
    for {set n 0} {$n <= $frames} {incr n} {
        set start [expr {$offset + $n * $period}]
        set held 0.0
        foreach {bin amplitude} $tones {
            set held [expr {$held + $amplitude * cos(2 * $pi * $bin * $n / $frames + 0.3 * $bin)}]
        }
        if {$step >= 0 && $n < $step} {
            set held [expr {$held_before * (($n % 2) ? -1 : 1)}]
        }
        set step_time [expr {$offset + $step * $period + 0.625e-6}]
        set times {}
        foreach rise $rises fall $falls {
            foreach edge [list [expr {$start + $rise * $period}] [expr {$start + $fall * $period - 25e-9}]] {
                lappend times [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]
            }
        }
        if {$step >= 0 && $n == $step} {
            lappend times [expr {$step_time - 1e-9}] [expr {$step_time + 1e-9}]
        }
        foreach t [lsort -real $times] {
            set levels {}
            foreach rise $rises fall $falls {
                set high [expr {$t >= $start + $rise * $period && $t < $start + $fall * $period - 25e-9}]
                lappend levels [expr {$high ? $vdd : 0.0}]
            }
            if {$swap} {
                set levels [list [lindex $levels 0] [lindex $levels 2] [lindex $levels 1] [lindex $levels 3]]
            }
            set frame [expr {[lindex $levels 0] > 0 ? $frame_high : 0.0}]
            set value [expr {$t < $start + [lindex $rises 3] * $period ? $held : -1.0}]
            set input [expr {$step >= 0 && $t > $step_time ? 0.4 : 0.0}]
            if {$n == 1} {
                set input [expr {$input + $input_move}]
            }
            if {$n == $garble} {
                puts $channel "$t $value $t 0.0 $t fr4me $t 0 $t 0 $t 0 $t 0"
                set garble -1
                continue
            }
            set line [format "%.12e %.9e %.12e %.9e" $t $value $t $input]
            foreach level [concat $frame $levels] {
                append line [format " %.12e %.6e" $t $level]
            }
            puts $channel $line
        }
    }
    close $channel
    return $path
}

# one-sided power of a tone in the band, with the hold
proc tone_power {bin amplitude frames weight} {
    global pi
    set x [expr {$pi * $bin / double($frames)}]
    return [expr {$amplitude ** 2 / 2.0 * $weight * (sin($x) / $x) ** 2}]
}

# 128 frames put bins 1562.5 Hz apart: tones at 3125 Hz and 6250 Hz in
# the band, 18750 Hz out of it
set quiet [write_record quiet.txt 80 step 40 held_before 1e-6 tones {3 0.1}]
set tones {2 100e-6 4 50e-6 12 1e-3}
set good [write_record good.txt 128 tones $tones]
set first [expr {0.41e-6 + 0.16e-6}]
set result [run_script $good $quiet 0.0 $first]
set expected [expr {sqrt([tone_power 2 100e-6 128 1.0] + [tone_power 4 50e-6 128 1.0])}]
check good_runs [expr {[lindex $result 0] == 0}]
check good_hand_value [near [figure $result irn_uv] [expr {$expected * 1e6}] 1e-4]
check good_frames [expr {[figure $result frames] == 128}]
check good_resolution [near [figure $result resolution_hz] 1562.5 1e-4]

# uncertainty: half the root of the sum of squared terms over their sum
set a [tone_power 2 100e-6 128 1.0]
set b [tone_power 4 50e-6 128 1.0]
set spread [expr {0.5 * sqrt($a * $a + $b * $b) / ($a + $b) * $expected}]
check uncertainty_hand_value [near [figure $result irn_uncertainty_uv] [expr {$spread * 1e6}] 2e-3]

# the dc gain divides the output noise, in both directions of change
set lower [run_script $good $quiet -6.0206 $first]
set higher [run_script $good $quiet 6.0206 $first]
check gain_below_unity [near [figure $lower irn_uv] [expr {2e6 * $expected}] 1e-3]
check gain_above_unity [near [figure $higher irn_uv] [expr {0.5e6 * $expected}] 1e-3]

# Bin 1 covers 0 Hz to 1.5 bins, of which 100 Hz to 2343.75 Hz lie in the
# band. Bin 6 covers 8593.75 Hz to 10156.25 Hz, of which 0.9 lies in the
# band, and bin 7 lies outside.
set result [run_script [write_record first_bin.txt 128 tones {1 100e-6}] $quiet 0.0 $first]
check first_bin_weight [near [figure $result irn_uv] \
    [expr {1e6 * sqrt([tone_power 1 100e-6 128 [expr {2243.75 / 1562.5}]])}] 1e-4]
set result [run_script [write_record edge_bin.txt 128 tones {6 100e-6 7 100e-6}] $quiet 0.0 $first]
check upper_edge_weight [near [figure $result irn_uv] [expr {1e6 * sqrt([tone_power 6 100e-6 128 0.9])}] 1e-4]

# 64 frames run and 63 fail
check frames_64_run [expr {[lindex [run_script [write_record frames64.txt 64 tones {2 100e-6}] $quiet 0.0 $first] 0] == 0}]
check frames_63_fail [refused [run_script [write_record frames63.txt 63 tones {2 100e-6}] $quiet 0.0 $first]]

# the floor of the quiet record, 1 uV rms, against a tenth of the result
set floor_pass [write_record floor_pass.txt 128 tones {2 14.3e-6}]
set floor_fail [write_record floor_fail.txt 128 tones {2 14.0e-6}]
set result [run_script $floor_pass $quiet 0.0 $first]
check floor_hand_value [near [figure $result floor_uv] 1.0 1e-3]
check floor_below_tenth_runs [expr {[lindex $result 0] == 0}]
check floor_above_tenth_fails [refused [run_script $floor_fail $quiet 0.0 $first]]

# 16 frames before the step run and 15 fail
set quiet16 [write_record quiet16.txt 80 step 16 held_before 1e-6 tones {3 0.1}]
set quiet15 [write_record quiet15.txt 80 step 15 held_before 1e-6 tones {3 0.1}]
check floor_16_frames_run [expr {[lindex [run_script $good $quiet16 0.0 $first] 0] == 0}]
check floor_15_frames_fail [refused [run_script $good $quiet15 0.0 $first]]
check quiet_without_step_fails [refused [run_script $good $good 0.0 $first]]

# The sources change 0.16 us after phase 1 rises, and the change must
# come within 1/8 of a period (0.625 us) after its phase rises.
check change_late_runs [expr {[lindex [run_script $good $quiet 0.0 [expr {0.41e-6 + 0.62e-6}]] 0] == 0}]
check change_too_late_fails [refused [run_script $good $quiet 0.0 [expr {0.41e-6 + 0.63e-6}]]]
check change_before_phase_fails [refused [run_script $good $quiet 0.0 [expr {0.41e-6 - 0.01e-6}]]]
check change_whole_frames_later_runs [expr {[lindex [run_script $good $quiet 0.0 [expr {$first + 20 * $period}]] 0] == 0}]
set late4 [write_record late4.txt 128 tones $tones rises {0.0 0.25 0.5 0.79}]
check phase4_late_fails [refused [run_script $late4 $quiet 0.0 $first]]

# a sample past the rise of phase 4
set early4 [write_record early4.txt 128 tones $tones rises {0.0 0.25 0.31 0.37} falls {0.25 0.3 0.36 1.0}]
set result [run_script $early4 $quiet 0.0 $first]
check sample_past_phase4_fails [expr {[refused $result] && [string match "*inside the valid window*" [lindex $result 2]]}]

# an input that moves
check input_still_runs [expr {[lindex [run_script [write_record still.txt 128 tones $tones input_move 0.9e-6] \
    $quiet 0.0 $first] 0] == 0}]
check input_moving_fails [refused [run_script [write_record moving.txt 128 tones $tones input_move 1.1e-6] \
    $quiet 0.0 $first]]

# FRAME that never rises, two phases swapped
check frame_flat_fails [refused [run_script [write_record flat.txt 128 tones $tones frame_high 0.0] $quiet 0.0 $first]]
check phases_swapped_fail [refused [run_script [write_record swapped.txt 128 tones $tones swap 1] $quiet 0.0 $first]]

# missing and garbled input
check missing_noise_fails [refused [run_script [file join $work absent.txt] $quiet 0.0 $first]]
check missing_quiet_fails [refused [run_script $good [file join $work absent.txt] 0.0 $first]]
check garbled_line_fails [refused [run_script [write_record garbled.txt 128 tones $tones garble 50] $quiet 0.0 $first]]
check garbled_gain_fails [refused [run_script $good $quiet 0.0x $first]]
check missing_argument_fails [refused [run_script $good $quiet 0.0]]
check silent_record_fails [refused [run_script [write_record silent.txt 128] $quiet 0.0 $first]]

if {!$failed} {
    file delete -force $work
}
exit $failed
