set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench held_response.tcl]
set deck [file join $root bench core_response.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_held_response.[pid]]
file mkdir $work

source [file join [file dirname [info script]] ring_records.tcl]

set period 5e-6
set gap 20e-9
set edge 5e-9
set vdd 3.3
set sample_fraction 0.375
set start 200e-6
set pi [expr {acos(-1)}]

# closed forms of the held output in dB: the sampled response times the
# zero-order hold
proc hold_db {f} {
    global period pi
    set x [expr {$pi * $f * $period}]
    if {$x == 0} {
        return 0.0
    }
    return [expr {20.0 * log10(abs(sin($x) / $x))}]
}
proc first_order_db {a f} {
    global period pi
    set w [expr {2 * $pi * $f * $period}]
    return [expr {20.0 * log10((1 - $a) / sqrt(1 - 2 * $a * cos($w) + $a * $a))}]
}
proc second_order_db {k f} {
    global period pi
    set w [expr {2 * $pi * $f * $period}]
    return [expr {-10.0 * log10(1 + (tan($w / 2) / $k) ** 4)}]
}

# sampled power gain at f that puts the held output 3.01 dB down there
proc corner_power {f} {
    return [expr {10 ** (-0.301) / 10 ** ([hold_db $f] / 10.0)}]
}

# pole of y[n] = a y[n-1] + (1-a) u[n] whose held output is 3.01 dB down
# at f: (1-a)^2 = g2 (1 - 2a cos w + a^2), the root below 1
proc first_order_pole {f} {
    global period pi
    set g2 [corner_power $f]
    set c [expr {cos(2 * $pi * $f * $period)}]
    set b [expr {1 - $g2 * $c}]
    return [expr {($b - sqrt($b * $b - (1 - $g2) ** 2)) / (1 - $g2)}]
}

# bilinear Butterworth section, |H|^2 = 1 / (1 + (tan(w/2) / k)^4), with
# its held output 3.01 dB down at f
proc second_order_scale {f} {
    global period pi
    set g2 [corner_power $f]
    return [expr {tan($pi * $f * $period) / (1.0 / $g2 - 1) ** 0.25}]
}

# step responses, one period late as in the core
proc first_order_steps {a count} {
    set y 0.0
    set result {0.0}
    for {set n 1} {$n < $count} {incr n} {
        set y [expr {$a * $y + (1 - $a)}]
        lappend result $y
    }
    return $result
}
proc second_order_steps {k count} {
    set norm [expr {1.0 / (1 + sqrt(2) * $k + $k * $k)}]
    set b0 [expr {$k * $k * $norm}]
    set a1 [expr {2 * ($k * $k - 1) * $norm}]
    set a2 [expr {(1 - sqrt(2) * $k + $k * $k) * $norm}]
    set u1 0.0
    set u2 0.0
    set y1 0.0
    set y2 0.0
    set result {0.0}
    for {set n 1} {$n < $count} {incr n} {
        set y [expr {$b0 * (1 + 2 * $u1 + $u2) - $a1 * $y1 - $a2 * $y2}]
        set u2 $u1
        set u1 1.0
        set y2 $y1
        set y1 $y
        lappend result $y
    }
    return $result
}

# held output: offset before the step, then offset + gain * step * response
proc held_sequence {before steps gain step offset} {
    set result [lrepeat $before $offset]
    foreach s $steps {
        lappend result [expr {$offset + $gain * $step * $s}]
    }
    return $result
}

# Synthetic wrdata of the held output, the input, FRAME and P1 to P4,
# one held value a frame, with the phases of one frame more after the
# last so that every held value lies in a whole frame. FRAME is P1 as on
# the core bench unless it is made late or flat. The held output is true
# within 1 ns of the sampling instant and wrong 30 ns either side of it,
# where a script sampling late or early would read.
proc write_record {path held before args} {
    global period gap edge vdd sample_fraction start
    set options [dict merge {
        initial 0.0 final 0.2 step_offset 0.5 shifts {} input_errors {} window_delay 0.0
        vectors 7 phase_high {} frame_high {} frame_lag 0.0 changes {} wrong -1.0
    } $args]
    dict with options {}
    if {$phase_high eq ""} {
        set phase_high $vdd
    }
    if {$frame_high eq ""} {
        set frame_high $phase_high
    }

    set starts {}
    for {set n 0} {$n <= [llength $held]} {incr n} {
        set t0 [expr {$start + $n * $period}]
        if {[dict exists $shifts $n]} {
            set t0 [expr {$t0 + [dict get $shifts $n]}]
        }
        lappend starts $t0
    }
    set phases [phase_points $starts $period $gap $edge $phase_high $changes]
    set first [lindex [quarter_pulses $period $gap $edge] 0 0]
    set frame_pulse [lmap offset $first {expr {$offset + $frame_lag}}]
    set frame [pulse_points $starts [lrepeat [llength $starts] [list $frame_pulse]] $edge $frame_high]

    set output [list $start 0.0]
    set input [list $start $initial]
    set step_time Inf
    set n 0
    foreach t0 [lrange $starts 0 end-1] good $held {
        set rise [expr {$t0 + $gap + $edge / 2 + $frame_lag}]
        set instant [expr {$rise + $sample_fraction * $period + $window_delay}]
        lappend output [expr {$instant - 30e-9}] $wrong [expr {$instant - 1e-9}] $good \
            $instant $good [expr {$instant + 1e-9}] $good [expr {$instant + 30e-9}] $wrong
        set times [list [expr {$t0 + 1e-9}] [expr {$t0 + $period - 1e-9}]]
        if {$n == $before - 1} {
            set step_time [expr {$rise + $step_offset * $period}]
            lappend times [expr {$step_time - 1e-9}] [expr {$step_time + 1e-9}]
        }
        set input_error [expr {[dict exists $input_errors $n] ? [dict get $input_errors $n] : 0.0}]
        foreach t [lsort -real $times] {
            lappend input $t [expr {($t < $step_time ? $initial : $final) + $input_error}]
        }
        incr n
    }

    set waves [list $output $input $frame {*}$phases]
    set channel [open $path w]
    puts -nonewline $channel [wrdata_text [lrange $waves 0 [expr {$vectors - 1}]]]
    close $channel
}

proc succeeded {result} {
    lassign $result status figures
    return [expr {$status == 0 && [dict exists $figures bandwidth_khz]}]
}

set path [file join $work record.txt]

# the decks write the columns that the script reads, under the name that
# the script looks for in SIGNOFF_DIR
set commands [deck_wrdata $deck]
lassign [lindex $commands 0] data_name vectors
check deck_columns [expr {[llength $commands] == 1 && $vectors eq \
    {v(outp)-v(outn) v(inp)-v(inn) v(xcore.p1) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4)}}]
set commands [deck_wrdata [file join $root bench response.sp]]
check filter_deck_columns [expr {$commands eq [list [list $data_name \
    {v(outp)-v(outn) v(inp)-v(inn) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)}]]}]
if {$data_name eq ""} {
    set data_name absent.txt
}
set run_folder [file join $work run]
file mkdir $run_folder
set a10 [first_order_pole 10e3]
write_record [file join $run_folder $data_name] [held_sequence 20 [first_order_steps $a10 60] 1.0 0.2 0.013] 20
set env(SIGNOFF_DIR) $run_folder
set result [run_script]
unset env(SIGNOFF_DIR)
check deck_file_found_in_signoff_dir [near $result bandwidth_khz 10.0 0.001]

# first-order section with its held -3.01 dB point at 10 kHz
write_record $path [held_sequence 20 [first_order_steps $a10 60] 1.0 0.2 0.013] 20
set result [run_script $path]
check first_order_bandwidth [near $result bandwidth_khz 10.0 0.001]
check first_order_dc_gain [near $result dc_gain_db 0.0 1e-4]
check first_order_gain_1k [near $result gain_1k_db [expr {[first_order_db $a10 1e3] + [hold_db 1e3]}] 1e-3]
check first_order_gain_10k [near $result gain_10k_db -3.01 1e-3]
check first_order_gain_30k [near $result gain_30k_db [expr {[first_order_db $a10 30e3] + [hold_db 30e3]}] 1e-3]
check first_order_attenuation [near $result attenuation_30k_db \
    [expr {[first_order_db $a10 1e3] + [hold_db 1e3] - [first_order_db $a10 30e3] - [hold_db 30e3]}] 2e-3]

# the hold alone: the held gain at 30 kHz less the sampled closed form is
# the hold factor (-0.324 dB)
lassign $result status figures
check hold_factor_30k [expr {$status == 0 && [dict exists $figures gain_30k_db] && \
    abs([dict get $figures gain_30k_db] - [first_order_db $a10 30e3] - [hold_db 30e3]) <= 1e-3 && \
    abs([hold_db 30e3] + 0.3239) < 1e-4}]

# second-order Butterworth section with its held -3.01 dB point at 10 kHz
set k10 [second_order_scale 10e3]
write_record $path [held_sequence 20 [second_order_steps $k10 80] 1.0 0.2 -0.021] 20
set result [run_script $path]
check second_order_bandwidth [near $result bandwidth_khz 10.0 0.001]
check second_order_dc_gain [near $result dc_gain_db 0.0 1e-4]
check second_order_gain_1k [near $result gain_1k_db [expr {[second_order_db $k10 1e3] + [hold_db 1e3]}] 1e-3]
check second_order_gain_30k [near $result gain_30k_db [expr {[second_order_db $k10 30e3] + [hold_db 30e3]}] 1e-3]
check second_order_attenuation [near $result attenuation_30k_db \
    [expr {[second_order_db $k10 1e3] + [hold_db 1e3] - [second_order_db $k10 30e3] - [hold_db 30e3]}] 2e-3]

# dc gains of unequal values, the second from a falling step
write_record $path [held_sequence 20 [first_order_steps $a10 60] 0.5 0.2 0.013] 20
set result [run_script $path]
check dc_gain_half [near $result dc_gain_db [expr {20 * log10(0.5)}] 1e-4]
check dc_gain_half_bandwidth [near $result bandwidth_khz 10.0 0.001]
write_record $path [held_sequence 20 [first_order_steps $a10 60] 1.25 -0.2 -0.02] 20 initial 0.1 final -0.1
set result [run_script $path]
check dc_gain_falling_step [near $result dc_gain_db [expr {20 * log10(1.25)}] 1e-4]
check dc_gain_falling_step_bandwidth [near $result bandwidth_khz 10.0 0.001]

# a fast section for the limits below
set fast [first_order_steps 0.5 60]

# record after the step: 40 periods run, 39 fail
write_record $path [held_sequence 20 [lrange $fast 0 39] 1.0 0.2 0.0] 20
check forty_periods_after_runs [succeeded [run_script $path]]
write_record $path [held_sequence 20 [lrange $fast 0 38] 1.0 0.2 0.0] 20
check thirty_nine_periods_after_fails [refused [run_script $path]]

# record before the step: 13 periods run, 12 fail
write_record $path [held_sequence 13 $fast 1.0 0.2 0.0] 13
check thirteen_periods_before_runs [succeeded [run_script $path]]
write_record $path [held_sequence 12 $fast 1.0 0.2 0.0] 12
check twelve_periods_before_fails [refused [run_script $path]]

# decay: largest impulse over the last 20 of 40 periods just under and
# just over 5e-4 of the dc response
proc tail_ratio {a} {
    return [expr {(1 - $a) * $a ** 19 / (1 - $a ** 39)}]
}
proc tail_pole {ratio} {
    set low 0.3
    set high 0.95
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[tail_ratio $middle] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}
write_record $path [held_sequence 20 [first_order_steps [tail_pole 4.95e-4] 40] 1.0 0.2 0.0] 20
check decay_just_under_runs [succeeded [run_script $path]]
write_record $path [held_sequence 20 [first_order_steps [tail_pole 5.05e-4] 40] 1.0 0.2 0.0] 20
check decay_just_over_fails [refused [run_script $path]]

# motion before the step: a jump in the oldest of the last 12 periods
# just under and just over 5e-4 of the dc response, and one just over
# that lies a period earlier
proc with_jump {held index size} {
    for {set n $index} {$n < [llength $held]} {incr n} {
        lset held $n [expr {[lindex $held $n] + $size}]
    }
    return $held
}
set flat [held_sequence 20 $fast 1.0 0.2 0.0]
write_record $path [with_jump $flat 8 [expr {4.95e-4 * 0.2}]] 20
check drift_just_under_runs [succeeded [run_script $path]]
write_record $path [with_jump $flat 8 [expr {5.05e-4 * 0.2}]] 20
check drift_just_over_fails [refused [run_script $path]]
write_record $path [with_jump $flat 7 [expr {5.05e-4 * 0.2}]] 20
check drift_before_window_runs [succeeded [run_script $path]]

# no response: dc gain 0.0101 runs, 0.0099 fails
write_record $path [held_sequence 20 $fast 0.0101 0.2 0.0] 20
check gain_0_0101_runs [succeeded [run_script $path]]
write_record $path [held_sequence 20 $fast 0.0099 0.2 0.0] 20
check gain_0_0099_fails [refused [run_script $path]]

# -3.01 dB before fs/2: the held first-order gain at fs/2 is
# (1-a)/(1+a) 2/pi, 3.01 dB down at a = (1-r)/(1+r)
set r [expr {10 ** (-3.01 / 20) * $pi / 2}]
set a_nyquist [expr {(1 - $r) / (1 + $r)}]
write_record $path [held_sequence 20 [first_order_steps [expr {$a_nyquist + 0.002}] 60] 1.0 0.2 0.0] 20
set result [run_script $path]
lassign $result status figures
check falls_just_before_nyquist_runs [expr {[succeeded $result] && [dict get $figures bandwidth_khz] > 95.0 \
    && [dict get $figures bandwidth_khz] < 100.0}]
write_record $path [held_sequence 20 [first_order_steps [expr {$a_nyquist - 0.002}] 60] 1.0 0.2 0.0] 20
check stays_up_to_nyquist_fails [refused [run_script $path]]

# phase 1 spacing off by 0.9e-4 and 1.1e-4 of a period
set held [held_sequence 20 $fast 1.0 0.2 0.0]
write_record $path $held 20 shifts [dict create 30 [expr {0.9e-4 * $period}]]
check spacing_just_under_runs [succeeded [run_script $path]]
write_record $path $held 20 shifts [dict create 30 [expr {1.1e-4 * $period}]]
check spacing_just_over_fails [refused_for [run_script $path] "not one period"]

# step just outside and just inside 1/10 of a period before phase 1
write_record $path $held 20 step_offset [expr {1 - 0.1 - 0.002}]
check step_clear_of_phase_1_runs [succeeded [run_script $path]]
write_record $path $held 20 step_offset [expr {1 - 0.1 + 0.002}]
check step_near_phase_1_fails [refused [run_script $path]]

# step size 1.1 uV runs, 0.9 uV fails
write_record $path [held_sequence 20 $fast 1.0 1.1e-6 0.0] 20 final 1.1e-6
check step_1_1_uv_runs [succeeded [run_script $path]]
write_record $path [held_sequence 20 $fast 1.0 0.9e-6 0.0] 20 final 0.9e-6
check step_0_9_uv_fails [refused [run_script $path]]

# input off its final value in one period by 0.9e-3 and 1.1e-3 of the step
write_record $path $held 20 input_errors [dict create 25 [expr {0.9e-3 * 0.2}]]
check input_error_just_under_runs [succeeded [run_script $path]]
write_record $path $held 20 input_errors [dict create 25 [expr {1.1e-3 * 0.2}]]
check input_error_just_over_fails [refused [run_script $path]]

# a step that never comes, a phase 1 that never switches
write_record $path $held 20 final 0.0
check no_step_fails [refused [run_script $path]]
write_record $path $held 20 phase_high 0.0
check no_phase_1_fails [refused_for [run_script $path] "FRAME never switches"]

# held output true only 30 ns away from where the script samples: its
# figures must come out wrong or be refused
foreach {name delay} {late_sample_point_seen 30e-9 early_sample_point_seen -30e-9} {
    write_record $path [held_sequence 20 [first_order_steps $a10 60] 1.0 0.2 0.013] 20 window_delay $delay
    set result [run_script $path]
    check $name [expr {!([near $result bandwidth_khz 10.0 0.001] && [near $result dc_gain_db 0.0 1e-3])}]
}

# phase order on a clean record, then one fault in frame 30 each
lassign [quarter_pulses $period $gap $edge] one two three four
lassign [lindex $two 0] two_rise two_fall
lassign [lindex $three 0] three_rise three_fall
lassign [lindex $four 0] four_rise four_fall
proc frame_30 {args} {
    return [dict create 30 $args]
}
write_record $path $held 20
check clean_phases_run [succeeded [run_script $path]]
write_record $path $held 20 frame_high 0.0
check frame_never_rises_fails [refused_for [run_script $path] "FRAME never switches"]
write_record $path $held 20 changes [frame_30 $one $three $two $four]
check swapped_phases_fail [refused_for [run_script $path] "P3 rises before P2"]
set early [list [list [expr {$three_rise - 100e-9}] $three_fall]]
write_record $path $held 20 changes [frame_30 $one $two $early $four]
check overlapping_phases_fail [refused_for [run_script $path] "P2 and P3 are on at once"]
write_record $path $held 20 changes [frame_30 $one $two {} $four]
check missing_phase_fails [refused_for [run_script $path] "P3 rises 0 times"]
set twice [list [list $three_rise [expr {$three_rise + 200e-9}]] [list [expr {$three_rise + 400e-9}] $three_fall]]
write_record $path $held 20 changes [frame_30 $one $two $twice $four]
check phase_rising_twice_fails [refused_for [run_script $path] "P3 rises 2 times"]
set long [list [list $four_rise [expr {$period + 200e-9}]]]
write_record $path $held 20 changes [frame_30 $one $two $three $long]
check last_phase_into_next_frame_fails [refused_for [run_script $path] "P4 and P1 are on at once"]
write_record $path $held 20 changes [frame_30 $one [list [list $two_rise $two_fall 0.5]] $three $four]
check half_level_fails [refused_for [run_script $path] "neither high nor low"]
write_record $path $held 20 changes [dict create 30 [squeezed_pulses $period $gap $edge [expr {0.3 * $period}]]]
check sample_after_phase_4_fails [refused_for [run_script $path] "valid window"]

# P3 leaving the low band 1 ns after and 1 ns before P2 enters it
set touching [expr {$two_fall + 0.8 * $edge}]
write_record $path $held 20 changes [frame_30 $one $two [list [list [expr {$touching + 1e-9}] $three_fall]] $four]
check phases_apart_runs [succeeded [run_script $path]]
write_record $path $held 20 changes [frame_30 $one $two [list [list [expr {$touching - 1e-9}] $three_fall]] $four]
check phases_touching_fail [refused_for [run_script $path] "P2 and P3 are on at once"]

# a phase high at 0.91 and at 0.89 of the supply in the middle of its pulse
write_record $path $held 20 changes [frame_30 $one [list [list $two_rise $two_fall 0.91]] $three $four]
check high_level_0_91_runs [succeeded [run_script $path]]
write_record $path $held 20 changes [frame_30 $one [list [list $two_rise $two_fall 0.89]] $three $four]
check high_level_0_89_fails [refused_for [run_script $path] "P2 is at"]

# the supply level is the highest phase, first or last: one pulse at 1.10
# of the others leaves them above 90% of it, one at 1.12 does not
lassign [lindex $one 0] one_rise one_fall
set first_high [list [list $one_rise $one_fall 1.10]]
set last_high [list [list $four_rise $four_fall 1.10]]
write_record $path $held 20 changes [frame_30 $first_high $two $three $four]
check highest_first_1_10_runs [succeeded [run_script $path]]
write_record $path $held 20 changes [frame_30 $one $two $three $last_high]
check highest_last_1_10_runs [succeeded [run_script $path]]
lset first_high 0 2 1.12
lset last_high 0 2 1.12
write_record $path $held 20 changes [frame_30 $first_high $two $three $four]
check highest_first_1_12_fails [refused_for [run_script $path] "neither high nor low"]
write_record $path $held 20 changes [frame_30 $one $two $three $last_high]
check highest_last_1_12_fails [refused_for [run_script $path] "neither high nor low"]

# FRAME 150 ns and 160 ns after P1, against 1/32 of a frame (156 ns)
write_record $path $held 20 frame_lag 150e-9
check frame_150_ns_late_runs [succeeded [run_script $path]]
write_record $path $held 20 frame_lag 160e-9
check frame_160_ns_late_fails [refused_for [run_script $path] "before FRAME"]

# P4 leaving the low band just over and just under 1/16 of a period after
# the sampling instant
proc squeezed_frame {margin} {
    global period gap edge sample_fraction
    set fourth [expr {($sample_fraction + $margin) * $period + $gap + 0.4 * $edge}]
    return [dict create 30 [squeezed_pulses $period $gap $edge $fourth]]
}
write_record $path $held 20 changes [squeezed_frame 0.0645]
check window_margin_kept_runs [succeeded [run_script $path]]
write_record $path $held 20 changes [squeezed_frame 0.0605]
check window_margin_short_fails [refused_for [run_script $path] "valid window"]

# missing, empty and garbled input
check missing_file_fails [refused_for [run_script [file join $work absent.txt]] "cannot read"]
set empty [file join $work empty.txt]
close [open $empty w]
check empty_file_fails [refused [run_script $empty]]
write_record $path $held 20
set channel [open $path r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set garbled [file join $work garbled.txt]
set fields [regexp -all -inline {\S+} [lindex $lines 100]]
lset fields 3 x
set channel [open $garbled w]
puts $channel [join [lreplace $lines 100 100 [join $fields " "]] \n]
close $channel
check garbled_number_fails [refused_for [run_script $garbled] "is not a number"]
write_record $garbled $held 20 vectors 6
check missing_column_fails [refused_for [run_script $garbled] "12 fields, expected 14"]
check extra_argument_fails [refused [run_script $path extra]]

if {!$failed} {
    file delete -force $work
}
exit $failed
