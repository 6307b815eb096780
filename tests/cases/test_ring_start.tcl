set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench ring_start.tcl]
set deck [file join $root bench ring_start.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_ring_start.[pid]]
file mkdir $work

source [file join [file dirname [info script]] ring_records.tcl]

set latch_delay 2e-9
set columns {v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)}

proc run_name {clk_start k} {
    return start_[expr {$clk_start ? "high" : "low"}]_$k
}

# forced levels of MB1, Q1, MB2 and Q2 in run k; with CLK high each slave
# takes its master's level
proc forced_levels {clk_start k} {
    if {$clk_start} {
        set mb1 [expr {$k & 1}]
        set mb2 [expr {($k >> 1) & 1}]
        return [list $mb1 $mb1 $mb2 $mb2]
    }
    return [lmap i {0 1 2 3} {expr {($k >> $i) & 1}}]
}

# points of a signal from a start level and changes, each a time and a
# level in units of VDD; a change ramps from its time plus its delay
proc step_points {start changes rise fall finish} {
    global vdd ramp
    set points [list 0.0 [expr {$start * $vdd}]]
    set level $start
    foreach change $changes {
        lassign $change t to
        if {$to == $level} {
            continue
        }
        set t [expr {$t + ($to > $level ? $rise : $fall)}]
        lappend points $t [expr {$level * $vdd}] [expr {$t + $ramp}] [expr {$to * $vdd}]
        set level $to
    }
    lappend points $finish [expr {$level * $vdd}]
    return $points
}

# CLK from its power-up level, rising first at first
proc start_clk {level first periods finish} {
    global clock clock_edge vdd
    set half [expr {$clock_edge / 2}]
    set points [list 0.0 [expr {$level * $vdd}]]
    if {$level} {
        set fall [expr {$first - $clock / 2}]
        lappend points [expr {$fall - $half}] $vdd [expr {$fall + $half}] 0.0
    }
    for {set n 0} {$n <= $periods} {incr n} {
        set e [expr {$first + $n * $clock}]
        lappend points [expr {$e - $half}] 0.0 [expr {$e + $half}] $vdd
        if {$n < $periods} {
            lappend points [expr {$e + $clock / 2 - $half}] $vdd [expr {$e + $clock / 2 + $half}] 0.0
        }
    }
    lappend points $finish $vdd
    return $points
}

# the counter state at time t
proc count_at {moves count t} {
    foreach move $moves {
        if {[lindex $move 0] > $t} {
            break
        }
        set count [lindex $move 1]
    }
    return $count
}

# Synthetic wrdata of run k of its CLK start level: CLK, P1 to P4, MB1, Q1,
# MB2 and Q2. The counter starts in the slaves' state and moves at each
# rising edge; with CLK high the slaves take the complement of their
# masters at power-up. A master takes the complement of the slave's next
# state at each falling edge, and with CLK low also at power-up. Phases
# change 2 ns (falling) or 60 ns (rising) after the counter, latches 2 ns
# after their cause, in a 4 ns ramp.
# Options: as builds the record of another run of the same start level,
# stalls lists edges at which the counter does not move, doubles lists
# periods in which it moves again at the falling edge, phases holds P1 to
# P4 at chosen levels through chosen periods, first sets the latch levels
# at power-up, clk sets CLK's power-up level.
proc start_record {clk_start k args} {
    global clock latch_delay rise_delay fall_delay
    set options [dict merge [dict create \
        periods 12 as $k stalls {} doubles {} phases {} first {} clk $clk_start vectors 9] $args]
    dict with options {}
    set start [expr {$clock / 2 * (1 + $clk)}]
    set finish [expr {$start + $periods * $clock + 0.3e-6}]
    lassign [forced_levels $clk_start $as] mb1 q1 mb2 q2
    set power_up [expr {$first eq "" ? [list $mb1 $q1 $mb2 $q2] : $first}]

    # counter moves, each a time, a state and its period
    set count [list $q1 $q2]
    set moves {}
    if {$clk} {
        set count [list [expr {!$mb1}] [expr {!$mb2}]]
        lappend moves [list 0.0 $count -1]
    }
    for {set n 0} {$n <= $periods} {incr n} {
        set e [expr {$start + $n * $clock}]
        if {$n ni $stalls} {
            set count [next_count $count]
        }
        lappend moves [list $e $count $n]
        if {$n in $doubles} {
            set count [next_count $count]
            lappend moves [list [expr {$e + $clock / 2}] $count -1]
        }
    }

    # masters from the counter at power-up and at each falling edge
    set falls [expr {$clk ? [list [expr {$start - $clock / 2}]] : [list 0.0]}]
    for {set n 0} {$n < $periods} {incr n} {
        lappend falls [expr {$start + ($n + 0.5) * $clock}]
    }
    set masters [lmap t $falls {
        lassign [count_at $moves [list $q1 $q2] $t] now1 now2
        list $t [list $now2 [expr {!$now1}]]
    }]

    set waves [list [start_clk $clk $start $periods $finish]]
    set phase_moves [lmap move $moves {
        lassign $move t state n
        list $t [expr {[dict exists $phases $n] ? [dict get $phases $n] : [count_phases $state]}]
    }]
    set before [count_phases [list $q1 $q2]]
    foreach i {0 1 2 3} {
        set changes [lmap move $phase_moves {list [lindex $move 0] [lindex $move 1 $i]}]
        lappend waves [step_points [lindex $before $i] $changes $rise_delay $fall_delay $finish]
    }
    foreach i {0 1} {
        set master [lmap change $masters {list [lindex $change 0] [lindex $change 1 $i]}]
        set slave [lmap move $moves {list [lindex $move 0] [lindex $move 1 $i]}]
        lappend waves [step_points [lindex $power_up [expr {2 * $i}]] $master $latch_delay $latch_delay $finish]
        lappend waves [step_points [lindex $power_up [expr {2 * $i + 1}]] $slave $latch_delay $latch_delay $finish]
    }
    return [wrdata_text [lrange $waves 0 [expr {$vectors - 1}]]]
}

# a folder of the twenty records; changes gives named runs more options,
# and args apply to every run
proc records {name {changes {}} args} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    foreach clk_start {0 1} count {16 4} {
        for {set k 0} {$k < $count} {incr k} {
            set run [run_name $clk_start $k]
            set options $args
            if {[dict exists $changes $run]} {
                lappend options {*}[dict get $changes $run]
            }
            write [file join $name $run.txt] [start_record $clk_start $k {*}$options]
        }
    }
    return $folder
}

proc spice_number {text} {
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa suffix]} {
        return NaN
    }
    return [expr {$mantissa * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]}]
}

# deck: every run after a reset, under the name and with the columns that
# the script reads
set channel [open $deck r]
set deck_lines [split [read $channel] \n]
close $channel
set values {clk_start x mb1 x q1 x mb2 x q2 x}
set reset 0
set tran {}
set runs_written {}
set initial {}
set clk_line ""
foreach line $deck_lines {
    if {[regexp {^alterparam\s+(\w+)\s*=\s*(\S+)$} $line -> name value]} {
        dict set values $name $value
        set reset 0
    } elseif {[regexp {^reset\s*$} $line]} {
        set reset 1
    } elseif {[regexp {^tran\s+(.*)$} $line -> arguments]} {
        set tran [regexp -all -inline {\S+} $arguments]
    } elseif {[regexp {^wrdata\s+} $line]} {
        lappend runs_written [list $reset $values $tran]
        set tran {}
    } elseif {[regexp {^\.ic\s} $line]} {
        foreach {-> node parameter} [regexp -all -inline {v\(([\w.]+)\)=\{vdd\*(\w+)\}} $line] {
            lappend initial $node $parameter
        }
    } elseif {[regexp {^VCLK\s} $line]} {
        set clk_line $line
    }
}
check deck_forces_latches [expr {$initial eq {xs.xff1.mb mb1 xs.q1 q1 xs.xff2.mb mb2 xs.q2 q2}}]
check deck_clk_start [string match "*pulse({vdd*clk_start} {vdd*(1-clk_start)} *" $clk_line]
check deck_options [expr {".options method=gear reltol=1e-4 chgtol=1e-15" in $deck_lines}]

set expected_runs {}
foreach clk_start {0 1} count {16 4} {
    for {set k 0} {$k < $count} {incr k} {
        lappend expected_runs [list $clk_start $k]
    }
}
set commands [deck_wrdata $deck]
set names_ok [expr {[llength $commands] == 20 && [llength $runs_written] == 20}]
set columns_ok $names_ok
set states_ok $names_ok
set length_ok $names_ok
set forced_sets {}
foreach command $commands written $runs_written run $expected_runs {
    lassign $command name vectors
    lassign $written after_reset forced arguments
    lassign $run clk_start k
    set names_ok [expr {$names_ok && $name eq "[run_name $clk_start $k].txt"}]
    set columns_ok [expr {$columns_ok && $vectors eq $columns}]
    set levels [dict values [dict filter $forced key mb1 q1 mb2 q2]]
    set states_ok [expr {$states_ok && $after_reset && [dict get $forced clk_start] eq $clk_start
        && $levels eq [forced_levels $clk_start $k]}]
    lappend forced_sets [dict values $forced]

    # twelve whole periods after the first rising edge, at the deck's steps
    lassign $arguments step stop from largest
    set edge_twelve [expr {$clock / 2 * (1 + $clk_start) + $clock_edge / 2 + 12 * $clock}]
    set length_ok [expr {$length_ok && [llength $arguments] == 4 && $step eq "20n" && $largest eq "20n"
        && $from == 0 && [spice_number $stop] >= $edge_twelve + $clock_edge / 2}]
}
check deck_file_names $names_ok
check deck_columns $columns_ok
check deck_states $states_ok
check deck_states_once [expr {[llength [lsort -unique $forced_sets]] == 20}]
check deck_record_length $length_ok
set env(SIGNOFF_DIR) [records run]
set result [run_script]
unset env(SIGNOFF_DIR)
check deck_files_found_in_signoff_dir [near $result start_periods 0 0]

# Good records, in order from the first edge. Runs low 0, 3, 12 and 15
# share their latch levels with high 0, 1, 2 and 3, which is no repeat.
set result [run_script [records good]]
check good_start [near $result start_periods 0 0]

# start just within four periods and just past: twelve periods leave too
# few in order after five, thirteen print it for the row to judge
set result [run_script [records start_four {start_low_6 {stalls 4}}]]
check start_four [near $result start_periods 4 0]
check start_four_named [string match "*worst start: start_low_6.txt*" [lindex $result 2]]
check start_five_fails [refused [run_script [records start_five {start_high_1 {stalls 5}}]]]
set result [run_script [records start_five_longer {start_high_1 {stalls 5}} periods 13]]
check start_five_longer [near $result start_periods 5 0]
set result [run_script [records start_none_high {start_low_12 {phases {4 {0 0 0 0}}}} periods 13]]
check start_none_high [near $result start_periods 5 0]

# worst start first and last among the runs
set result [run_script [records worst_first {start_low_0 {stalls 3} start_low_7 {stalls 1} start_high_3 {stalls 2}}]]
check worst_first [near $result start_periods 3 0]
check worst_first_named [string match "*worst start: start_low_0.txt*" [lindex $result 2]]
set result [run_script [records worst_last {start_low_0 {stalls 2} start_low_7 {stalls 1} start_high_3 {stalls 3}}]]
check worst_last [near $result start_periods 3 0]
check worst_last_named [string match "*worst start: start_high_3.txt*" [lindex $result 2]]

# latches not at the forced levels
check slaves_not_forced_fails [refused_for [run_script [records slaves_not_forced {start_high_1 {first {1 0 0 1}}}]] "not forced"]
check slave_stuck_fails [refused_for [run_script [records slave_stuck {start_low_3 {first {1 1 0 1}}}]] "not forced"]
check swapped_states_fail [refused_for [run_script [records swapped {start_low_5 {as 6} start_low_6 {as 5}}]] "not forced"]
check half_level_latch_fails [refused [run_script [records half_latch {start_low_9 {first {1 0 0.5 1}}}]]]
check clk_start_low_fails [refused_for [run_script [records clk_low {start_high_2 {clk 0}}]] "CLK starts low"]

# two runs of one CLK start level forced alike
check low_forced_alike_fails [refused_for [run_script [records low_alike {start_low_9 {as 3}}]] "forced alike"]
check high_forced_alike_fails [refused_for [run_script [records high_alike {start_high_3 {as 1}}]] "forced alike"]

# a ring that never gets into order
check never_in_order_fails [refused [run_script [records never {start_low_7 {phases {8 {0 0 1 0} 9 {0 1 0 0}}}}]]]
check late_stall_fails [refused [run_script [records late_stall {start_high_0 {stalls 9}}]]]
check half_level_phase_fails [refused [run_script [records half_phase {start_low_3 {phases {10 {0 0.5 0 0}}}}]]]

# A ring that moves twice in period 2 is back in order from period 3,
# within the start, so only the count of rises catches it.
check double_early_fails [refused_for [run_script [records double_early {start_low_10 {doubles 2}}]] "more than once"]
check double_late_fails [refused_for [run_script [records double_late {start_high_2 {doubles 9}}]] "more than once"]

# missing, garbled and short input
set folder [records missing]
file delete [file join $folder start_high_1.txt]
check missing_record_fails [refused [run_script $folder]]
check missing_folder_fails [refused [run_script [file join $work absent]]]
set folder [records empty]
write [file join empty start_low_4.txt] ""
check empty_record_fails [refused [run_script $folder]]
set folder [records garbled]
set lines [split [string trimright [start_record 0 6] \n] \n]
set fields [regexp -all -inline {\S+} [lindex $lines 40]]
lset fields 5 x
write [file join garbled start_low_6.txt] [join [lreplace $lines 40 40 [join $fields " "]] \n]
check garbled_number_fails [refused [run_script $folder]]
check missing_column_fails [refused [run_script [records short_column {start_low_13 {vectors 8}}]]]
check short_record_fails [refused_for [run_script [records short_record {start_high_3 {periods 11}}]] "whole CLK periods"]
check extra_argument_fails [refused [run_script [file join $work good] extra]]

if {!$failed} {
    file delete -force $work
}
exit $failed
