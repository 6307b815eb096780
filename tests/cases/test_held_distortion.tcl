set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench held_distortion.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_held_distortion.[pid]]
file mkdir $work

source [file join [file dirname [info script]] ring_records.tcl]

set period 5e-6
set width 1.2e-6
set gap 20e-9
set edge 5e-9
set vdd 3.3
set sample_fraction 0.375
set pi [expr {acos(-1)}]

proc figure {result name} {
    set figures [lindex $result 1]
    if {[lindex $result 0] != 0 || ![dict exists $figures $name]} {
        return NaN
    }
    return [dict get $figures $name]
}

# Synthetic wrdata of the held output, FRAME, the supply current and P1
# to P4 over periods frame periods, with one frame more after the last so
# that every held value lies in a whole frame. The held value of period n
# is a 0.5 V tone of 200 periods with a third harmonic of the given level;
# it is true within 1 ns of the sampling instant and wrong 30 ns either
# side. P1 crosses half the supply 1 ns before FRAME. The supply current
# is base plus a triangle of the given charge at each FRAME rise, written
# with the sign of the VDD source's current in ngspice.
proc write_record {name periods args} {
    global period width gap edge vdd sample_fraction pi work
    set options [dict merge {
        offset 0.3e-6 third_db -60.0 base 8e-6 charge 1e-12 skip -1 high {} garble -1 changes {}
    } $args]
    dict with options {}
    if {$high eq ""} {
        set high $vdd
    }
    set third [expr {0.5 * 10 ** ($third_db / 20.0)}]
    set spike 20e-9
    set peak [expr {$base + 2 * $charge / $spike}]

    set starts {}
    set frame_pulses {}
    set output {}
    set supply {}
    for {set n 0} {$n <= $periods} {incr n} {
        set t0 [expr {$offset + $n * $period}]
        lappend starts $t0
        if {$n == $skip} {
            lappend frame_pulses {}
        } else {
            lappend frame_pulses [list [list -1e-9 $width]]
        }
        lappend supply [expr {$t0 - 1e-9}] [expr {-$base}] [expr {$t0 + 1e-9}] [expr {-$base}] \
            [expr {$t0 + 1e-9 + $spike / 2}] [expr {-$peak}] [expr {$t0 + 1e-9 + $spike}] [expr {-$base}]
        if {$n < $periods} {
            set x [expr {2 * $pi * $n / 200.0}]
            set good [expr {0.5 * sin($x) + $third * sin(3 * $x)}]
            set instant [expr {$t0 + $sample_fraction * $period}]
            lappend output [expr {$instant - 30e-9}] -1.0 [expr {$instant - 1e-9}] $good \
                [expr {$instant + 1e-9}] $good [expr {$instant + 30e-9}] -1.0
        }
    }
    set frame [pulse_points $starts $frame_pulses 2e-9 $high]
    set lead [expr {$gap + $edge / 2 + 1e-9}]
    set phases [phase_points [lmap t0 $starts {expr {$t0 - $lead}}] $period $gap $edge $vdd $changes]

    set lines [split [string trimright [wrdata_text [list $output $frame $supply {*}$phases]] \n] \n]
    if {$garble >= 0} {
        set fields [regexp -all -inline {\S+} [lindex $lines $garble]]
        lset fields 3 fr4me
        lset lines $garble [join $fields " "]
    }
    return [write $name "[join $lines \n]\n"]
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

# 200 held samples are needed: 200 periods run, 199 fail
check enough_periods_runs [expr {[lindex [run_script [write_record periods200.txt 200]] 0] == 0}]
check too_few_periods_fail [refused_for [run_script [write_record periods199.txt 199]] "199 whole frames"]

# a FRAME pulse that is missing breaks the period and fails
check missing_frame_pulse_fails [refused_for [run_script [write_record skip.txt 210 skip 100]] "not one period"]

# phase order, one fault in frame 100 each
lassign [quarter_pulses $period $gap $edge] one two three four
lassign [lindex $three 0] three_rise three_fall
set early [list [list [expr {$three_rise - 100e-9}] $three_fall]]
set squeezed [squeezed_pulses $period $gap $edge [expr {0.3 * $period}]]
check swapped_phases_fail [refused_for [run_script [write_record swapped.txt 210 changes [dict create 100 [list $one $three $two $four]]]] \
    "P3 rises before P2"]
check overlapping_phases_fail [refused_for [run_script [write_record overlap.txt 210 changes [dict create 100 [list $one $two $early $four]]]] \
    "P2 and P3 are on at once"]
check missing_phase_fails [refused_for [run_script [write_record missing.txt 210 changes [dict create 100 [list $one $two {} $four]]]] \
    "P3 rises 0 times"]
check sample_after_phase_4_fails [refused_for [run_script [write_record window.txt 210 changes [dict create 100 $squeezed]]] \
    "valid window"]

# P4 leaving the low band just over and just under 1/16 of a period after
# the sampling instant, counted from FRAME, which trails the phases by 1 ns
proc margin_record {name margin} {
    global period gap edge sample_fraction
    set fourth [expr {($sample_fraction + $margin) * $period + $gap + 0.4 * $edge + 1e-9}]
    return [write_record $name 210 changes [dict create 100 [squeezed_pulses $period $gap $edge $fourth]]]
}
check window_margin_kept_runs [expr {[lindex [run_script [margin_record margin_kept.txt 0.0645]] 0] == 0}]
check window_margin_short_fails [refused_for [run_script [margin_record margin_short.txt 0.0605]] "valid window"]

# FRAME that never switches, a missing file, a garbled line
check frame_flat_fails [refused_for [run_script [write_record flat.txt 210 high 0.0]] "FRAME never switches"]
check missing_file_fails [refused_for [run_script [file join $work absent.txt]] "cannot read"]
check garbled_line_fails [refused_for [run_script [write_record garbled.txt 210 garble 500]] "is not a number"]
check short_line_fails [refused_for [run_script [write short.txt "0 0 0 0 0 0\n1e-6 0 1e-6 0 1e-6 0\n"]] "6 fields, expected 14"]

# a current drawn back into the supply is no supply current
check negative_supply_fails [refused_for [run_script [write_record negative.txt 210 base -9e-6 charge 0.0]] "not drawn from VDD"]

if {!$failed} {
    file delete -force $work
}
exit $failed
