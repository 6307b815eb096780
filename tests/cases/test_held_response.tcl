set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench held_response.tcl]
set deck [file join $root bench core_response.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_held_response.[pid]]
file mkdir $work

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

# Synthetic wrdata of the held output, the input and phase 1, one held
# value a period. Points lie only around the edges of phase 1, around
# each sampling instant and across the step. The held output is true
# within 1 ns of the instant and wrong 30 ns either side of it and at the
# edges of phase 1, where a script sampling late or early would read.
proc write_record {path held before args} {
    global period gap edge vdd sample_fraction start
    set options [dict merge {
        initial 0.0 final 0.2 step_offset 0.5 shifts {} input_errors {}
        window_delay 0.0 columns 3 phase_high {} wrong -1.0
    } $args]
    dict with options {}
    if {$phase_high eq ""} {
        set phase_high $vdd
    }
    set step_time Inf

    set channel [open $path w]
    set lines [list [list $start 0.0 $initial 0.0]]
    for {set n 0} {$n < [llength $held]} {incr n} {
        set t0 [expr {$start + $n * $period}]
        if {[dict exists $shifts $n]} {
            set t0 [expr {$t0 + [dict get $shifts $n]}]
        }
        set input_error 0.0
        if {[dict exists $input_errors $n]} {
            set input_error [dict get $input_errors $n]
        }
        set rise [expr {$t0 + $gap + $edge / 2}]
        set instant [expr {$rise + $sample_fraction * $period + $window_delay}]
        set good [lindex $held $n]
        set points [list \
            [expr {$t0 + $gap - 1e-9}] $wrong 0.0 \
            [expr {$t0 + $gap + $edge + 1e-9}] $wrong $phase_high \
            [expr {$t0 + $period / 4 - $gap - 1e-9}] $wrong $phase_high \
            [expr {$t0 + $period / 4 - $gap + $edge + 1e-9}] $wrong 0.0 \
            [expr {$instant - 30e-9}] $wrong 0.0 \
            [expr {$instant - 1e-9}] $good 0.0 \
            $instant $good 0.0 \
            [expr {$instant + 1e-9}] $good 0.0 \
            [expr {$instant + 30e-9}] $wrong 0.0]
        if {$n == $before - 1} {
            set step_time [expr {$rise + $step_offset * $period}]
            lappend points [expr {$step_time - 1e-9}] $wrong 0.0 [expr {$step_time + 1e-9}] $wrong 0.0
        }
        set rows {}
        foreach {t value phase} $points {
            set input [expr {($t < $step_time ? $initial : $final) + $input_error}]
            lappend rows [list $t $value $input $phase]
        }
        lappend lines {*}[lsort -real -index 0 $rows]
    }
    foreach row $lines {
        lassign $row t value input phase
        set fields {}
        foreach v [lrange [list $value $input $phase] 0 [expr {$columns - 1}]] {
            lappend fields [format %.15e $t] [format %.15e $v]
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

# a figure within tolerance of value, from a run that succeeded
proc near {result name value tolerance} {
    lassign $result status figures
    if {$status != 0 || ![dict exists $figures $name]} {
        return 0
    }
    set figure [dict get $figures $name]
    return [expr {[string is double -strict $figure] && abs($figure - $value) <= $tolerance}]
}

# a run that failed with a message and printed no figure
proc refused {result} {
    lassign $result status figures output
    return [expr {$status != 0 && [dict size $figures] == 0 && [string trim $output] ne ""}]
}

proc succeeded {result} {
    lassign $result status figures
    return [expr {$status == 0 && [dict exists $figures bandwidth_khz]}]
}

source [file join [file dirname [info script]] check.tcl]

set path [file join $work record.txt]

# the deck writes the columns that the script reads, under the name that
# the script looks for in SIGNOFF_DIR
set data_name absent.txt
set vectors {}
set channel [open $deck r]
set deck_text [read $channel]
close $channel
regexp -line {^wrdata\s+(\S+)\s+(.+)$} $deck_text -> data_name vectors
check deck_columns [expr {[regexp -all -inline {\S+} $vectors] eq {v(outp)-v(outn) v(inp)-v(inn) v(xcore.p1)}}]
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
check spacing_just_over_fails [refused [run_script $path]]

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
check no_phase_1_fails [refused [run_script $path]]

# held output true only 30 ns away from where the script samples: its
# figures must come out wrong or be refused
foreach {name delay} {late_sample_point_seen 30e-9 early_sample_point_seen -30e-9} {
    write_record $path [held_sequence 20 [first_order_steps $a10 60] 1.0 0.2 0.013] 20 window_delay $delay
    set result [run_script $path]
    check $name [expr {!([near $result bandwidth_khz 10.0 0.001] && [near $result dc_gain_db 0.0 1e-3])}]
}

# missing, empty and garbled input
check missing_file_fails [refused [run_script [file join $work absent.txt]]]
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
check garbled_number_fails [refused [run_script $garbled]]
write_record $garbled $held 20 columns 2
check missing_column_fails [refused [run_script $garbled]]
check extra_argument_fails [refused [run_script $path extra]]

if {!$failed} {
    file delete -force $work
}
exit $failed
