source [file join [file dirname [info script]] ring_order.tcl]

set least_order 8
set least_periods 12
set latches {MB1 Q1 MB2 Q2}

set folder [sampled::data_folder $argv]

# record name, CLK level at power-up and forced levels of MB1, Q1, MB2, Q2
# A run with CLK high sets each slave to its own master's level, the
# opposite of what the master passes on.
set runs {}
for {set k 0} {$k < 16} {incr k} {
    lappend runs start_low_$k.txt 0 [lmap i {0 1 2 3} {expr {($k >> $i) & 1}}]
}
for {set k 0} {$k < 4} {incr k} {
    set mb1 [expr {$k & 1}]
    set mb2 [expr {($k >> 1) & 1}]
    lappend runs start_high_$k.txt 1 [list $mb1 $mb1 $mb2 $mb2]
}

proc describe_latches {levels} {
    global latches
    return [join [lmap latch $latches level $levels {string cat $latch " " [expr {$level ? "high" : "low"}]}] ", "]
}

proc describe_clk {level} {
    return [expr {$level ? "high" : "low"}]
}

# times at which a phase passes the high band after last lying below the
# low band
proc phase_rises {values} {
    global time vdd
    set low [expr {$sampled::decided_fraction * $vdd}]
    set high [expr {$vdd - $low}]
    set result {}
    set armed 0
    foreach t $time value $values {
        if {$value < $low} {
            set armed 1
        } elseif {$armed && $value > $high} {
            lappend result $t
            set armed 0
        }
    }
    return $result
}

set forced [dict create 0 {} 1 {}]
set start_periods -1
set worst ""
foreach {name clk_start state} $runs {
    set path [file join $folder $name]
    lassign [sampled::read_wrdata $path 9] time columns
    lassign [ring::clock_periods [lindex $columns 0]] vdd edges middles
    set phases [lrange $columns 1 4]

    # forced state at the first time point
    set label [format "at %.3g s, the first time point" [lindex $time 0]]
    set level [ring::logic_level CLK [lindex $columns 0 0] $label]
    if {$level != $clk_start} {
        sampled::fail "$path: CLK starts [describe_clk $level], not [describe_clk $clk_start] as in this run"
    }
    set levels [lmap latch $latches column [lrange $columns 5 8] {
        ring::logic_level $latch [lindex $column 0] $label
    }]
    if {[dict exists $forced $clk_start $levels]} {
        sampled::fail "$path: the latches start with [describe_latches $levels] as in [dict get $forced $clk_start $levels]; two runs with CLK starting [describe_clk $clk_start] were forced alike"
    }
    dict set forced $clk_start $levels $name
    if {$levels ne $state} {
        sampled::fail "$path: the latches start with [describe_latches $levels], not [describe_latches $state]; the state was not forced"
    }

    set periods [llength $middles]
    if {$periods < $least_periods} {
        sampled::fail "$path: $periods whole CLK periods after the first rising edge, at least $least_periods needed"
    }

    # Middle samples miss a ring that moves twice in a period before it is
    # in order, so no period from the first edge may hold more than one
    # phase rise.
    set rises {}
    foreach column $phases number {1 2 3 4} {
        foreach t [phase_rises $column] {
            lappend rises [list $t P$number]
        }
    }
    set rises [lsort -real -index 0 $rises]
    for {set n 0} {$n < $periods} {incr n} {
        set from [lindex $edges $n]
        set to [lindex $edges [expr {$n + 1}]]
        set within [lmap rise $rises {
            lassign $rise t phase
            expr {$t >= $from && $t < $to ? [format "%s at %.4g us" $phase [expr {$t * 1e6}]] : [continue]}
        }]
        if {[llength $within] > 1} {
            sampled::fail "$path: [join $within {, }] rise in CLK period $n; the ring advances more than once in it"
        }
    }

    # order from the start onwards
    set states [ring::phase_states "the ring" $phases $middles [ring::period_labels 0 $periods]]
    lassign [ring::order_start $states 0] start fault
    if {$periods - $start < $least_order} {
        sampled::fail "$path: the ring does not keep the one-hot order for its last $least_order CLK periods: $fault"
    }

    if {$start > $start_periods} {
        set start_periods $start
        set worst $name
    }
}

puts [format "start_periods = %d" $start_periods]
puts "# worst start: $worst"
