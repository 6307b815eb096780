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
# FRAME and the supply current. Every signal changes 2 ns (falling) or
# 60 ns (rising) after a CLK edge in a 4 ns ramp. The supply draws 1 uA
# and a 40 ns triangle of 4 uA at each edge, 0.064 uA more on average,
# and 20 uA more before edge 2, which lies before the first whole frame.
proc record {args} {
    global rise_delay fall_delay names sets
    set options [dict merge [dict create \
        periods 12 loaded {} rises {} frame_phase 1 frame_lag 3e-9 vectors 11] $args]
    dict with options {}
    set end [finish $periods]

    set states [loaded_states $periods]
    dict for {n state} $loaded {
        lset states [expr {$n + 1}] $state
    }
    set waves [list [clk_points $periods]]
    foreach name $names {
        set levels [lmap state $states {
            tcl::mathfunc::max {*}[lmap phase [dict get $sets $name] {lindex $state [expr {$phase - 1}]}]
        }]
        set rise [expr {[dict exists $rises $name] ? [dict get $rises $name] : $rise_delay}]
        lappend waves [pwl_points $levels $rise $fall_delay $end]
    }
    if {$frame_phase == 0} {
        lappend waves [list 0.0 0.0 $end 0.0]
    } else {
        set levels [lmap state $states {lindex $state [expr {$frame_phase - 1}]}]
        lappend waves [pwl_points $levels [expr {$rise_delay + $frame_lag}] [expr {$fall_delay + 1e-9}] $end]
    }

    set supply [list 0.0 -21e-6 [expr {[edge 2] - 0.2e-6}] -21e-6 [expr {[edge 2] - 0.1e-6}] -1e-6]
    for {set n 2} {$n <= $periods} {incr n} {
        set e [edge $n]
        lappend supply $e -1e-6 [expr {$e + 20e-9}] -5e-6 [expr {$e + 40e-9}] -1e-6
    }
    lappend supply $end -1e-6
    lappend waves $supply

    return [wrdata_text [lrange $waves 0 [expr {$vectors - 1}]]]
}

# figures of the edges above: gap 60 - 2 - 0.9 * 4 + 0.1 * 4 ns, width
# 1250 + 2 - 60 ns
set base_gap 54.8
set base_width 1192.0

# the deck writes the columns that the script reads, under the name that
# the script looks for in SIGNOFF_DIR
set commands [deck_wrdata $deck]
check deck_writes_once [expr {[llength $commands] == 1}]
lassign [lindex $commands 0] data_name vectors
set expected {v(clk) v(p1) v(p2) v(p3) v(p4) v(pa) v(pb) v(p13) v(p234) v(frame) i(vsup)}
check deck_columns [expr {$vectors eq $expected}]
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
check good_pair_named [expr {[string first "# least gap:" [lindex $result 2]] >= 0}]
check good_no_start_periods [expr {[lindex $result 0] == 0 && ![dict exists [lindex $result 1] start_periods]}]

# least gap in both orders of the pairs
set result [run_script [write gap_early.txt [record rises {P2 30e-9 P4 40e-9}]]]
check gap_early_pair [near $result gap_ns 24.8 1e-3]
check gap_early_pair_named [string match "*least gap: * falling to P2 rising*" [lindex $result 2]]
set result [run_script [write gap_late.txt [record rises {P2 40e-9 P4 30e-9}]]]
check gap_late_pair [near $result gap_ns 24.8 1e-3]
check gap_late_pair_named [string match "*least gap: * falling to P4 rising*" [lindex $result 2]]
set result [run_script [write gap_union.txt [record rises {P234 45e-9 PB 50e-9}]]]
check gap_union [near $result gap_ns 39.8 1e-3]

# a phase rising before the one before it falls gives a negative gap
set result [run_script [write overlap.txt [record rises {P3 0.0}]]]
check overlap_negative_gap [near $result gap_ns -5.2 1e-3]

# least width of P1 to P4
set result [run_script [write narrow.txt [record rises {P3 90e-9}]]]
check least_width [near $result width_ns [expr {$base_width - 30.0}] 1e-3]

# FRAME late by just under and just over an eighth of a CLK period
set result [run_script [write frame_150.txt [record frame_lag 150e-9]]]
check frame_lag_within_runs [near $result frame_delay_ns 150.0 1e-3]
check frame_late_fails [refused [run_script [write frame_160.txt [record frame_lag 160e-9]]]]

# order on the loaded ring, which has no start-up to pass
check swapped_phases_fail [refused [run_script [write swapped.txt [record loaded {9 {0 0 1 0} 10 {0 1 0 0}}]]]]
check two_phases_high_fail [refused [run_script [write two_high.txt [record loaded {9 {0 1 1 0}}]]]]
check no_phase_high_fails [refused [run_script [write none_high.txt [record loaded {9 {0 0 0 0}}]]]]
check half_level_fails [refused [run_script [write half.txt [record loaded {9 {0 0.5 0 0}}]]]]
check late_union_fails [refused [run_script [write late_union.txt [record rises {PA 700e-9}]]]]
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
check garbled_number_fails [refused [run_script [write garbled.txt [join [lreplace $lines 40 40 [join $fields " "]] \n]]]]
check missing_column_fails [refused [run_script [write short.txt [record vectors 10]]]]
check extra_argument_fails [refused [run_script [file join $work good.txt] extra]]

if {!$failed} {
    file delete -force $work
}
exit $failed
