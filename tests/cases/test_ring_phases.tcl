set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench ring_phases.tcl]
set deck [file join $root bench clock_ring.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_ring_phases.[pid]]
file mkdir $work

source [file join [file dirname [info script]] ring_records.tcl]

set names {P1 P2 P3 P4 PA PB P13 P234}
set sets {P1 {1} P2 {2} P3 {3} P4 {4} PA {1 2} PB {3 4} P13 {1 3} P234 {2 3 4}}

# one-hot states of the loaded ring, P1 before the first edge
proc loaded_states {periods} {
    set states {}
    for {set n -1} {$n < $periods} {incr n} {
        set state {0 0 0 0}
        lset state [expr {($n + 1) % 4}] 1
        lappend states $state
    }
    return $states
}

# Synthetic wrdata of the bench: CLK, the loaded ring's eight signals,
# their complements, FRAME and the supply current. Every phase signal
# changes 2 ns (falling) or 60 ns (rising) after a CLK edge in a 4 ns ramp,
# and its complement 1 ns before it in a 2 ns ramp. The supply draws 1 uA
# and a 40 ns triangle of 4 uA at each edge, 0.064 uA more on average,
# and 20 uA more before edge 2, which lies before the first whole frame.
# An excursion is {name from to level} on the column of that name, and
# complement_rises and complement_falls give a complement its own delays,
# keyed by its name.
proc record {args} {
    global rise_delay fall_delay names sets
    set options [dict merge [dict create \
        periods 12 loaded {} rises {} complement_rises {} complement_falls {} \
        frame_phase 1 frame_lag 3e-9 frame_fall_lag 1e-9 excursions {} vectors 19] $args]
    dict with options {}
    set end [finish $periods]
    set lead 1e-9
    set complement_ramp 2e-9

    set states [loaded_states $periods]
    dict for {n state} $loaded {
        lset states [expr {$n + 1}] $state
    }
    set waves [dict create CLK [clk_points $periods]]
    set complements {}
    foreach name $names {
        set levels [lmap state $states {
            tcl::mathfunc::max {*}[lmap phase [dict get $sets $name] {lindex $state [expr {$phase - 1}]}]
        }]
        set rise [expr {[dict exists $rises $name] ? [dict get $rises $name] : $rise_delay}]
        dict set waves $name [pwl_points $levels $rise $fall_delay $end]

        set complement ${name}B
        set up [expr {[dict exists $complement_rises $complement] ? [dict get $complement_rises $complement] : $fall_delay - $lead}]
        set down [expr {[dict exists $complement_falls $complement] ? [dict get $complement_falls $complement] : $rise - $lead}]
        set inverse [lmap level $levels {expr {1 - $level}}]
        dict set complements $complement [pwl_points $inverse $up $down $end $complement_ramp]
    }
    set waves [dict merge $waves $complements]
    if {$frame_phase == 0} {
        dict set waves FRAME [list 0.0 0.0 $end 0.0]
    } else {
        set levels [lmap state $states {lindex $state [expr {$frame_phase - 1}]}]
        dict set waves FRAME [pwl_points $levels [expr {$rise_delay + $frame_lag}] [expr {$fall_delay + $frame_fall_lag}] $end]
    }

    set supply [list 0.0 -21e-6 [expr {[edge 2] - 0.2e-6}] -21e-6 [expr {[edge 2] - 0.1e-6}] -1e-6]
    for {set n 2} {$n <= $periods} {incr n} {
        set e [edge $n]
        lappend supply $e -1e-6 [expr {$e + 20e-9}] -5e-6 [expr {$e + 40e-9}] -1e-6
    }
    lappend supply $end -1e-6
    dict set waves supply $supply

    foreach change $excursions {
        lassign $change name from to level
        dict set waves $name [excursion [dict get $waves $name] $from $to $level]
    }
    return [wrdata_text [lrange [dict values $waves] 0 [expr {$vectors - 1}]]]
}

# the comment line that names the pair of the least gap
proc least_pair {result} {
    foreach line [split [lindex $result 2] \n] {
        if {[regexp {^# least gap: (.*)$} $line -> pair]} {
            return $pair
        }
    }
    return ""
}

# figures of the edges above: gap 60 - 2 - 0.9 * 4 + 0.1 * 4 ns, width
# 1250 + 2 - 60 ns, and the complements' gap 59 - 1 - 0.9 * 2 + 0.1 * 2 ns
set base_gap 54.8
set base_width 1192.0
set base_complement_gap 56.4

# the deck writes the columns that the script reads, under the name that
# the script looks for in SIGNOFF_DIR
set commands [deck_wrdata $deck]
check deck_writes_once [expr {[llength $commands] == 1}]
lassign [lindex $commands 0] data_name vectors
set expected {v(clk) v(p1) v(p2) v(p3) v(p4) v(pa) v(pb) v(p13) v(p234)
    v(p1b) v(p2b) v(p3b) v(p4b) v(pab) v(pbb) v(p13b) v(p234b) v(frame) i(vsup)}
check deck_columns [expr {$vectors eq [list {*}$expected]}]
set run_folder [file join $work run]
file mkdir $run_folder
set channel [open [file join $run_folder [expr {$data_name eq "" ? "absent.txt" : $data_name}]] w]
puts -nonewline $channel [record]
close $channel
set env(SIGNOFF_DIR) $run_folder
set result [run_script]
unset env(SIGNOFF_DIR)
check deck_file_found_in_signoff_dir [near $result gap_ns $base_gap 1e-3]

# good record; the start-up is no figure of this bench
set result [run_script [write good.txt [record]]]
check good_gap [near $result gap_ns $base_gap 1e-3]
check good_width [near $result width_ns $base_width 1e-3]
check good_frame_delay [near $result frame_delay_ns 3.0 1e-3]
check good_supply [near $result supply_ua 1.064 1e-4]
check good_pair_named [string match "* falling to * rising" [least_pair $result]]
check good_complement_gap_shown [string match "*complements $base_complement_gap*" [lindex $result 2]]
check good_no_start_periods [expr {[lindex $result 0] == 0 && ![dict exists [lindex $result 1] start_periods]}]
check good_figures_only [expr {[lsort [dict keys [lindex $result 1]]] eq {frame_delay_ns gap_ns supply_ua width_ns}}]

# least gap in both orders of the pairs
set result [run_script [write gap_early.txt [record rises {P2 30e-9 P4 40e-9}]]]
check gap_early_pair [near $result gap_ns 24.8 1e-3]
check gap_early_pair_named [string match "* falling to P2 rising" [least_pair $result]]
set result [run_script [write gap_late.txt [record rises {P2 40e-9 P4 30e-9}]]]
check gap_late_pair [near $result gap_ns 24.8 1e-3]
check gap_late_pair_named [string match "* falling to P4 rising" [least_pair $result]]
set result [run_script [write gap_union.txt [record rises {P234 45e-9 PB 50e-9}]]]
check gap_union [near $result gap_ns 39.8 1e-3]

# least of the phases' and the complements' gaps, either way round: P3B
# falling 20 ns early leaves the complements 37.4 ns, P3 rising 30 ns
# early with its complement leaves the phases 24.8 ns and the
# complements 26.4 ns
set result [run_script [write complement_least.txt [record complement_falls {P3B 40e-9}]]]
check complement_gap_least [near $result gap_ns 37.4 1e-3]
check complement_gap_least_named [string match "* rising to P3B falling" [least_pair $result]]
set result [run_script [write phase_least.txt [record rises {P3 30e-9}]]]
check phase_gap_least [near $result gap_ns 24.8 1e-3]
check phase_gap_least_named [string match "* falling to P3 rising" [least_pair $result]]
check phase_gap_least_complement_shown [string match "*complements 26.400 ns*" [lindex $result 2]]

# P1B late after P1 falls, with P2B falling on time: the complements' gap
# just under and just over the row's 10 ns
set result [run_script [write complement_late_under.txt [record complement_rises {P1B 47.5e-9}]]]
check complement_late_under [near $result gap_ns 9.9 1e-3]
check complement_late_under_named [string match "P1B rising to * falling" [least_pair $result]]
set result [run_script [write complement_late_over.txt [record complement_rises {P1B 47.3e-9}]]]
check complement_late_over [near $result gap_ns 10.1 1e-3]

# a phase rising before the one before it falls gives a negative gap
set result [run_script [write overlap.txt [record rises {P3 0.0}]]]
check overlap_negative_gap [near $result gap_ns -5.2 1e-3]

# least width of P1 to P4
set result [run_script [write narrow.txt [record rises {P3 90e-9}]]]
check least_width [near $result width_ns [expr {$base_width - 30.0}] 1e-3]

# FRAME 9 ns and 11 ns from P1, late and early, on either edge
set result [run_script [write frame_9.txt [record frame_lag 9e-9]]]
check frame_lag_within_runs [near $result frame_delay_ns 9.0 1e-3]
check frame_late_fails [refused_for [run_script [write frame_11.txt [record frame_lag 11e-9]]] "FRAME's rising edge"]
check frame_early_fails [refused_for [run_script [write frame_early.txt [record frame_lag -11e-9]]] "FRAME's rising edge"]
check frame_fall_9_runs [near [run_script [write frame_fall_9.txt [record frame_fall_lag 9e-9]]] gap_ns $base_gap 1e-3]
check frame_fall_11_fails [refused_for [run_script [write frame_fall_11.txt [record frame_fall_lag 11e-9]]] "FRAME's falling edge"]

# PA low for 15.1 ns where P1 hands over to P2 at edge 4, as from
# NAND(P1B, P2B), and dips of PB, P234 and PAB that never reach half VDD
set from [expr {[edge 4] + 2e-9}]
set to [expr {$from + 15.1e-9 + $ramp}]
set result [run_script [write union_dip.txt [record excursions [list [list PA $from $to 0.0]]]]]
check union_dip_fails [refused_for $result "PA of the loaded ring dips to 0 V"]
check union_dip_boundary_named [string match "*inside its phases P1 and P2 at CLK edge 4*" [lindex $result 2]]
set from [expr {[edge 6] + 2e-9}]
check union_shallow_dip_fails [refused_for [run_script [write union_shallow.txt [record excursions [list [list PB $from [expr {$from + 20e-9}] 2.8]]]]] "PB of the loaded ring dips to 2.8 V"]
set from [expr {[edge 5] + 2e-9}]
check union_dip_p234_fails [refused_for [run_script [write union_p234.txt [record excursions [list [list P234 $from [expr {$from + 20e-9}] 2.0]]]]] "P234 of the loaded ring dips"]
set from [expr {[edge 4] + 2e-9}]
check union_complement_rise_fails [refused_for [run_script [write union_complement.txt [record excursions [list [list PAB $from [expr {$from + 20e-9}] 0.5]]]]] "PAB of the loaded ring rises to 0.5 V"]
check union_ripple_above_90_runs [near [run_script [write union_ripple.txt [record excursions [list [list PA $from [expr {$from + 20e-9}] 3.1]]]]] gap_ns $base_gap 1e-3]

# runts and dips away from the boundaries, in the middle of a P1 period
set from [expr {[edge 7] + 300e-9}]
set to [expr {$from + 40e-9}]
check runt_fails [refused_for [run_script [write runt.txt [record excursions [list [list P3 $from $to 1.2]]]]] "P3 of the loaded ring has a runt"]
check runt_past_half_fails [refused_for [run_script [write runt_half.txt [record excursions [list [list P3 $from $to 2.5]]]]] "without reaching 90% of VDD"]
check complement_dip_fails [refused_for [run_script [write complement_dip.txt [record excursions [list [list P4B $from $to 2.5]]]]] "P4B of the loaded ring has a dip"]
check frame_runt_fails [refused_for [run_script [write frame_runt.txt [record excursions [list [list FRAME [expr {[edge 8] + 300e-9}] [expr {[edge 8] + 340e-9}] 1.2]]]]] "FRAME has a runt"]

# whole pulses outside the middles: P2 and P13B once more in a frame
check rises_twice_fails [refused_for [run_script [write twice.txt [record excursions [list [list P2 $from $to 3.3]]]]] "P2 of the loaded ring rises 2 times"]
check complement_twice_fails [refused_for [run_script [write twice_complement.txt [record excursions [list [list P13B $from $to 3.3]]]]] "P13B of the loaded ring rises 3 times"]

# order on the loaded ring, which has no start-up to pass
check swapped_phases_fail [refused [run_script [write swapped.txt [record loaded {9 {0 0 1 0} 10 {0 1 0 0}}]]]]
check two_phases_high_fail [refused [run_script [write two_high.txt [record loaded {9 {0 1 1 0}}]]]]
check no_phase_high_fails [refused [run_script [write none_high.txt [record loaded {9 {0 0 0 0}}]]]]
check half_level_fails [refused [run_script [write half.txt [record loaded {9 {0 0.5 0 0}}]]]]
check late_union_fails [refused [run_script [write late_union.txt [record rises {PA 700e-9}]]]]
check late_complement_fails [refused_for [run_script [write late_complement.txt [record complement_falls {P13B 700e-9}]]] "P13B of the loaded ring is high"]
check first_period_out_of_order_fails [refused [run_script [write first_period.txt [record loaded {0 {0 0 0 0}}]]]]

# FRAME that never rises or follows another phase
check frame_never_rises_fails [refused [run_script [write frame_low.txt [record frame_phase 0]]]]
check frame_on_p2_fails [refused [run_script [write frame_p2.txt [record frame_phase 2]]]]

# too short: twelve periods hold two whole frames from the first edge,
# eleven only one
check twelve_periods_run [near [run_script [write twelve.txt [record periods 12]]] gap_ns $base_gap 1e-3]
check sixteen_periods_run [near [run_script [write sixteen.txt [record periods 16]]] supply_ua 1.064 1e-4]
check eleven_periods_fail [refused [run_script [write eleven.txt [record periods 11]]]]
check seven_periods_fail [refused [run_script [write seven.txt [record periods 7]]]]

# missing, garbled and short input
check missing_file_fails [refused [run_script [file join $work absent.txt]]]
check empty_file_fails [refused [run_script [write empty.txt ""]]]
set lines [split [string trimright [record] \n] \n]
set fields [regexp -all -inline {\S+} [lindex $lines 40]]
lset fields 5 x
check garbled_number_fails [refused_for [run_script [write garbled.txt [join [lreplace $lines 40 40 [join $fields " "]] \n]]] "is not a number"]
check missing_column_fails [refused_for [run_script [write short.txt [record vectors 18]]] "36 fields, expected 38"]
check old_record_fails [refused_for [run_script [write old.txt [record vectors 11]]] "22 fields, expected 38"]
check extra_argument_fails [refused [run_script [file join $work good.txt] extra]]

if {!$failed} {
    file delete -force $work
}
exit $failed
