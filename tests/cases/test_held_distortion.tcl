set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench held_distortion.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_held_distortion.[pid]]
file mkdir $work

set period 5e-6
set width 1.2e-6
set vdd 3.3
set sample_fraction 0.375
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

# Synthetic wrdata of the held output, FRAME and the supply current over
# periods frame periods. The held value of period n is a 0.5 V tone of 200
# periods with a third harmonic of the given level; it is true within 1 ns
# of the sampling instant and wrong 30 ns either side. The supply current
# is base plus a triangle of the given charge at each FRAME rise, written
# with the sign of the VDD source's current in ngspice.
proc write_record {name periods args} {
    global period width vdd sample_fraction pi work
    set options [dict merge {
        offset 0.3e-6 third_db -60.0 base 8e-6 charge 1e-12 skip -1 high {} garble -1
    } $args]
    dict with options {}
    if {$high eq ""} {
        set high $vdd
    }
    set third [expr {0.5 * 10 ** ($third_db / 20.0)}]
    set path [file join $work $name]
    set channel [open $path w]
    set spike 20e-9
    for {set n 0} {$n < $periods} {incr n} {
        set t0 [expr {$offset + $n * $period}]
        set x [expr {2 * $pi * $n / 200.0}]
        set good [expr {0.5 * sin($x) + $third * sin(3 * $x)}]
        set level [expr {$n == $skip ? 0.0 : $high}]
        set peak [expr {$base + 2 * $charge / $spike}]
        set instant [expr {$t0 + $sample_fraction * $period}]
        set points [list \
            [expr {$t0 - 1e-9}] -1.0 0.0 $base \
            [expr {$t0 + 1e-9}] -1.0 $level $base \
            [expr {$t0 + 1e-9 + $spike / 2}] -1.0 $level $peak \
            [expr {$t0 + 1e-9 + $spike}] -1.0 $level $base \
            [expr {$t0 + $width}] -1.0 $level $base \
            [expr {$t0 + $width + 2e-9}] -1.0 0.0 $base \
            [expr {$instant - 30e-9}] -1.0 0.0 $base \
            [expr {$instant - 1e-9}] $good 0.0 $base \
            [expr {$instant + 1e-9}] $good 0.0 $base \
            [expr {$instant + 30e-9}] -1.0 0.0 $base]
        foreach {t held frame current} $points {
            if {$n == $garble && $t == $instant - 1e-9} {
                puts $channel "$t $held $t fr4me $t [expr {-$current}]"
                continue
            }
            puts $channel [format "%.12e %.9e %.12e %.9e %.12e %.9e" $t $held $t $frame $t [expr {-$current}]]
        }
    }
    close $channel
    return $path
}

# a clean record: third harmonic at -60 dB, supply 8 uA plus 1 pC a period
set result [run_script [write_record good.txt 210]]
check good_runs [expr {[lindex $result 0] == 0}]
check good_thd [expr {abs([figure $result thd_db] + 60.0) < 0.05}]
check good_amplitude [expr {abs([figure $result output_amplitude_v] - 0.5) < 1e-3}]

# hand value of the supply: 8 uA + 1 pC / 5 us = 8.2 uA
check supply_hand_value [expr {abs([figure $result supply_ua] - 8.2) < 1e-3}]

# the tone's phase against FRAME does not move the figures
set shifted [run_script [write_record shifted.txt 210 offset 2.8e-6]]
check frame_phase_free [expr {abs([figure $shifted thd_db] - [figure $result thd_db]) < 0.01}]

# a louder harmonic reads louder, in both directions of change
set louder [run_script [write_record louder.txt 210 third_db -50.0]]
set quieter [run_script [write_record quieter.txt 210 third_db -70.0]]
check louder_harmonic [expr {abs([figure $louder thd_db] + 50.0) < 0.05}]
check quieter_harmonic [expr {abs([figure $quieter thd_db] + 70.0) < 0.05}]

# 200 held samples are needed: 201 periods runs, 199 fails
check enough_periods_runs [expr {[lindex [run_script [write_record periods201.txt 201]] 0] == 0}]
check too_few_periods_fail [refused [run_script [write_record periods199.txt 199]]]

# a FRAME pulse that is missing breaks the period and fails
check missing_frame_pulse_fails [refused [run_script [write_record skip.txt 210 skip 100]]]

# FRAME that never switches, a missing file, a garbled line
check frame_flat_fails [refused [run_script [write_record flat.txt 210 high 0.0]]]
check missing_file_fails [refused [run_script [file join $work absent.txt]]]
check garbled_line_fails [refused [run_script [write_record garbled.txt 210 garble 50]]]

# a current drawn back into the supply is no supply current
check negative_supply_fails [refused [run_script [write_record negative.txt 210 base -9e-6 charge 0.0]]]

if {!$failed} {
    file delete -force $work
}
exit $failed
