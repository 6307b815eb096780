source [file join [file dirname [info script]] sampled.tcl]

# The procedures below report faults against the script's globals path
# (the record read), vdd (its supply level) and time (its time column).
namespace eval ring {}

# supply level from the high level of CLK, then the rising edges of CLK
# and the middles of the whole periods between them
proc ring::clock_periods {clk} {
    global path time
    set vdd [tcl::mathfunc::max {*}$clk]
    if {$vdd <= 0} {
        sampled::fail "$path: CLK never rises above 0 V"
    }
    set edges [sampled::crossings $time $clk [expr {0.5 * $vdd}] rising]
    set middles {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend middles [expr {($earlier + $later) / 2.0}]
    }
    return [list $vdd $edges $middles]
}

# high, low or neither at one instant
proc ring::logic_level {what value when} {
    global path vdd
    return [sampled::logic_level $path $what $value $vdd $when]
}

# levels of a ring's four phases at the given instants, one list of four
# an instant
proc ring::phase_states {ring phases instants labels} {
    global time
    set states [lrepeat [llength $instants] {}]
    foreach column $phases number {1 2 3 4} {
        set n 0
        foreach value [sampled::sample $time $column $instants] label $labels {
            lset states $n end+1 [logic_level "P$number of $ring" $value $label]
            incr n
        }
    }
    return $states
}

proc ring::period_labels {first count} {
    set labels {}
    for {set n $first} {$n < $first + $count} {incr n} {
        lappend labels "in the middle of CLK period $n"
    }
    return $labels
}

# the one phase that is high, else 0
proc ring::one_hot {state} {
    if {[tcl::mathop::+ {*}$state] != 1} {
        return 0
    }
    return [expr {[lsearch $state 1] + 1}]
}

proc ring::describe {state} {
    set high {}
    foreach level $state number {1 2 3 4} {
        if {$level} {
            lappend high P$number
        }
    }
    if {[llength $high] == 0} {
        return "no phase is high"
    }
    return "[join $high { and }] are high"
}

# first period from which every period is one-hot and follows the one
# before it, and what is wrong in the period before that; periods are
# numbered from first
proc ring::order_start {states first} {
    set count [llength $states]
    for {set n [expr {$count - 1}]} {$n >= 0} {incr n -1} {
        set state [lindex $states $n]
        set phase [one_hot $state]
        if {$phase == 0} {
            return [list [expr {$n + 1}] "[describe $state] in CLK period [expr {$first + $n}]"]
        }
        if {$n + 1 < $count} {
            set next [one_hot [lindex $states [expr {$n + 1}]]]
            if {$next != $phase % 4 + 1} {
                return [list [expr {$n + 1}] "P$next follows P$phase in CLK period [expr {$first + $n + 1}]"]
            }
        }
    }
    return [list 0 ""]
}
