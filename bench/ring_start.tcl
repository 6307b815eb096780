source [file join [file dirname [info script]] ring_order.tcl]

set states_run 16
set least_order 8

set folder [sampled::data_folder $argv]

# Record K holds CLK and P1 to P4 of the ring started with Qi = 1 where
# bit i-1 of K is set. Its state is read before the first rising edge of
# CLK, and its order in the middle of each whole CLK period after it.
set seen {}
set start_periods 0
for {set k 0} {$k < $states_run} {incr k} {
    set path [file join $folder start_$k.txt]
    lassign [sampled::read_wrdata $path 5] time columns
    lassign [ring::clock_periods [lindex $columns 0]] vdd edges middles
    set periods [llength $middles]
    if {$periods < $least_order} {
        sampled::fail "$path: $periods whole CLK periods, at least $least_order needed"
    }
    set phases [lrange $columns 1 4]

    set before [expr {([lindex $time 0] + [lindex $edges 0]) / 2.0}]
    set state [lindex [ring::phase_states "ring $k" $phases [list $before] [list "before the first CLK rising edge"]] 0]
    if {$state in $seen} {
        sampled::fail "$path: ring $k starts in the same state as another ([ring::describe $state]), so not every power-up state is run"
    }
    lappend seen $state
    set bits [lmap i {0 1 2 3} {expr {($k >> $i) & 1}}]
    if {$state ne $bits} {
        sampled::fail "$path: ring $k starts where [ring::describe $state], not in state $k, where [ring::describe $bits]"
    }

    set states [ring::phase_states "ring $k" $phases $middles [ring::period_labels 0 $periods]]
    lassign [ring::order_start $states 0] start fault
    if {$periods - $start < $least_order} {
        sampled::fail "$path: ring $k does not keep the one-hot order for its last $least_order CLK periods: $fault"
    }
    set start_periods [expr {max($start_periods, $start)}]
}

puts [format "start_periods = %d" $start_periods]
