source [file join [file dirname [info script]] check.tcl]

set vdd 3.3
set vcm 1.65
set frame_period 5e-6
set grid 25e-9
set pi [expr {acos(-1)}]

# Synthetic wrdata of a filter record: the signal columns from a command
# called with the time, then FRAME and phases 1 to 4. Each phase is high
# for its quarter of the frame less 50 ns, with edges one grid step long
# so their half-swing crossings fall halfway between grid points. The
# options give the first and last time, a FRAME that never rises, two
# phases swapped and a line whose first signal field is garbled.
proc filter_record {name signals args} {
    global vdd frame_period grid work
    set options [dict merge {first 0.0 last 50e-6 flat 0 swap {} garble -1} $args]
    dict with options {}
    set steps [expr {round($frame_period / $grid)}]
    set quarter [expr {$steps / 4}]
    set order {1 2 3 4}
    if {[llength $swap] == 2} {
        lassign $swap a b
        lset order [expr {$a - 1}] $b
        lset order [expr {$b - 1}] $a
    }
    set path [file join $work $name]
    set channel [open $path w]
    set first_step [expr {round($first / $grid)}]
    set last_step [expr {round($last / $grid)}]
    for {set i $first_step} {$i <= $last_step} {incr i} {
        set t [expr {$i * $grid}]
        set position [expr {$i % $steps}]
        set levels {}
        foreach number $order {
            set begin [expr {($number - 1) * $quarter}]
            set high [expr {$position > $begin && $position <= $begin + $quarter - 2}]
            lappend levels [expr {$high ? $vdd : 0.0}]
        }
        set frame [expr {$flat ? 0.0 : [lindex $levels [lsearch $order 1]]}]
        set fields {}
        foreach value [concat [{*}$signals $t] [list $frame] $levels] {
            lappend fields [format %.12e $t] [format %.9e $value]
        }
        if {$i == $garble} {
            lset fields 1 "1.65x"
        }
        puts $channel [join $fields " "]
    }
    close $channel
    return $path
}

# start of the frame holding t and its position in that frame
proc frame_start {t} {
    global frame_period
    return [expr {floor($t / $frame_period) * $frame_period}]
}

# a figure of a script's run, else NaN, and whether the run failed
proc figure {result name} {
    set figures [lindex $result 1]
    if {[lindex $result 0] != 0 || ![dict exists $figures $name]} {
        return NaN
    }
    return [dict get $figures $name]
}
proc run_failed {result} {
    return [expr {[lindex $result 0] != 0}]
}
