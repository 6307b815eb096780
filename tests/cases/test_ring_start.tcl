set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench ring_start.tcl]
set deck [file join $root bench ring_start.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_ring_start.[pid]]
file mkdir $work

source [file join [file dirname [info script]] ring_records.tcl]

# Synthetic wrdata of the bench, one record per power-up state: CLK and
# P1 to P4 of a ring started in state k, changing 2 ns (falling) or 60 ns
# (rising) after a CLK edge in a 4 ns ramp. The worst states take two
# periods to the one-hot order. starts gives record k the run of another
# state; forced sets the state of record k in chosen periods.
proc ring_record {k args} {
    global rise_delay fall_delay
    set options [dict merge [dict create periods 12 forced {} starts {} vectors 5] $args]
    dict with options {}
    set end [finish $periods]
    set state [expr {[dict exists $starts $k] ? [dict get $starts $k] : $k}]
    set states [forced_states $state $periods]
    if {[dict exists $forced $k]} {
        dict for {n state} [dict get $forced $k] {
            lset states [expr {$n + 1}] $state
        }
    }
    set waves [list [clk_points $periods]]
    for {set i 0} {$i < 4} {incr i} {
        lappend waves [pwl_points [lmap state $states {lindex $state $i}] $rise_delay $fall_delay $end]
    }
    return [wrdata_text [lrange $waves 0 [expr {$vectors - 1}]]]
}

# a folder of the sixteen records
proc records {name args} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    for {set k 0} {$k < 16} {incr k} {
        set channel [open [file join $folder start_$k.txt] w]
        puts -nonewline $channel [ring_record $k {*}$args]
        close $channel
    }
    return $folder
}

# The deck writes, for each state K in turn, the columns that the script
# reads under the name that it looks for in SIGNOFF_DIR, after setting
# q1 to q4 to the bits of K and resetting.
set channel [open $deck r]
set deck_lines [split [read $channel] \n]
close $channel
set values {q1 x q2 x q3 x q4 x}
set reset 0
set states_written {}
foreach line $deck_lines {
    if {[regexp {^alterparam\s+(q[1-4])\s*=\s*(\S+)$} $line -> name value]} {
        dict set values $name $value
        set reset 0
    } elseif {[regexp {^reset\s*$} $line]} {
        set reset 1
    } elseif {[regexp {^wrdata\s+} $line]} {
        lappend states_written [list $reset [dict values $values]]
    }
}
set names_ok 1
set columns_ok 1
set states_ok [expr {[llength $states_written] == 16}]
set k 0
foreach command [deck_wrdata $deck] written $states_written {
    lassign $command name vectors
    set names_ok [expr {$names_ok && $name eq "start_$k.txt"}]
    set columns_ok [expr {$columns_ok && $vectors eq {v(clk) v(p1) v(p2) v(p3) v(p4)}}]
    set bits [lmap i {0 1 2 3} {expr {($k >> $i) & 1}}]
    set states_ok [expr {$states_ok && $written eq [list 1 $bits]}]
    incr k
}
check deck_file_names [expr {$k == 16 && $names_ok}]
check deck_columns [expr {$k == 16 && $columns_ok}]
check deck_states [expr {$k == 16 && $states_ok}]
set env(SIGNOFF_DIR) [records run]
set result [run_script]
unset env(SIGNOFF_DIR)
check deck_files_found_in_signoff_dir [near $result start_periods 2 0]

# good records: the worst power-up states take two periods
set result [run_script [records good]]
check good_start [near $result start_periods 2 0]

# start-up just within four periods, and just past: twelve periods leave
# too few in order after five, thirteen print it
set result [run_script [records start_four forced {5 {3 {1 0 1 0}}}]]
check start_four [near $result start_periods 4 0]
check start_five_fails [refused [run_script [records start_five forced {5 {4 {1 1 0 0}}}]]]
set result [run_script [records start_five_longer periods 13 forced {5 {4 {1 1 0 0}}}]]
check start_five_longer [near $result start_periods 5 0]
set result [run_script [records start_none_high periods 13 forced {12 {4 {0 0 0 0}}}]]
check start_none_high [near $result start_periods 5 0]

# states repeated, or a record in another state than its name's
check all_same_start_fails [refused [run_script [records same_start starts [dict create {*}[concat {*}[lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {list $k 0}]]]]]]
check one_state_repeated_fails [refused [run_script [records repeated starts {9 3}]]]
check wrong_state_fails [refused [run_script [records swapped_states starts {5 6 6 5}]]]

# a ring that never settles
check never_settles_fails [refused [run_script [records forced_swap forced {7 {8 {0 0 1 0} 9 {0 1 0 0}}}]]]
check half_level_fails [refused [run_script [records half forced {3 {10 {0 0.5 0 0}}}]]]

# too few periods to judge the order
check seven_periods_fail [refused [run_script [records seven periods 7]]]

# missing, garbled and short input
set folder [records missing]
file delete [file join $folder start_11.txt]
check missing_file_fails [refused [run_script $folder]]
check missing_folder_fails [refused [run_script [file join $work absent]]]
set folder [records empty]
set channel [open [file join $folder start_4.txt] w]
close $channel
check empty_file_fails [refused [run_script $folder]]
set folder [records garbled]
set lines [split [string trimright [ring_record 6] \n] \n]
set fields [regexp -all -inline {\S+} [lindex $lines 40]]
lset fields 5 x
set channel [open [file join $folder start_6.txt] w]
puts -nonewline $channel [join [lreplace $lines 40 40 [join $fields " "]] \n]
close $channel
check garbled_number_fails [refused [run_script $folder]]
set folder [records short]
set channel [open [file join $folder start_13.txt] w]
puts -nonewline $channel [ring_record 13 vectors 4]
close $channel
check missing_column_fails [refused [run_script $folder]]
check extra_argument_fails [refused [run_script [file join $work good] extra]]

if {!$failed} {
    file delete -force $work
}
exit $failed
