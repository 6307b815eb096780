source [file join [file dirname [info script]] check.tcl]

set clock 1.25e-6
set vdd 3.3
set clock_edge 20e-9
set ramp 4e-9
set fall_delay 2e-9
set rise_delay 60e-9

# CLK crosses half VDD rising at edge n, the start of CLK period n
proc edge {n} {
    global clock
    return [expr {$clock / 2 + $n * $clock}]
}

# end of a record of whole CLK periods
proc finish {periods} {
    return [expr {[edge $periods] + 0.3e-6}]
}

proc clk_points {periods} {
    global clock clock_edge vdd
    set clk [list 0.0 0.0]
    for {set n 0} {$n <= $periods} {incr n} {
        set e [edge $n]
        lappend clk [expr {$e - $clock_edge / 2}] 0.0 [expr {$e + $clock_edge / 2}] $vdd
        if {$n < $periods} {
            lappend clk [expr {$e + $clock / 2 - $clock_edge / 2}] $vdd [expr {$e + $clock / 2 + $clock_edge / 2}] 0.0
        }
    }
    lappend clk [finish $periods] $vdd
    return $clk
}

# Johnson counter of the ring: Q1 Q2 = 00, 10, 11, 01 in phases 1 to 4
proc next_count {count} {
    lassign $count q1 q2
    return [list [expr {!$q2}] $q1]
}

# levels of P1 to P4 in a counter state
proc count_phases {count} {
    set phase [dict get {{0 0} 1 {1 0} 2 {1 1} 3 {0 1} 4} $count]
    return [lmap number {1 2 3 4} {expr {$number == $phase}}]
}

# points of a signal from its level in each period (in units of VDD),
# the first before edge 0; a change ramps from the edge plus its delay
proc pwl_points {levels rise fall finish {transition ""}} {
    global vdd ramp
    if {$transition eq ""} {
        set transition $ramp
    }
    set points [list 0.0 [expr {[lindex $levels 0] * $vdd}]]
    for {set n 1} {$n < [llength $levels]} {incr n} {
        set from [lindex $levels [expr {$n - 1}]]
        set to [lindex $levels $n]
        if {$to == $from} {
            continue
        }
        set t [expr {[edge [expr {$n - 1}]] + ($to > $from ? $rise : $fall)}]
        lappend points $t [expr {$from * $vdd}] [expr {$t + $transition}] [expr {$to * $vdd}]
    }
    lappend points $finish [expr {[lindex $levels end] * $vdd}]
    return $points
}

# points of a signal that leaves its level at from, ramps to level (in
# volts), holds it and is back by to; the signal must hold still there
proc excursion {points from to level} {
    global ramp
    lassign [pwl_values $points [list $from $to]] start stop
    set pairs {}
    foreach {t value} $points {
        if {$t < $from || $t > $to} {
            lappend pairs [list $t $value]
        }
    }
    lappend pairs [list $from $start] [list [expr {$from + $ramp}] $level] \
        [list [expr {$to - $ramp}] $level] [list $to $stop]
    return [concat {*}[lsort -real -index 0 $pairs]]
}

# values of points at sorted times, by linear interpolation
proc pwl_values {points times} {
    set result {}
    set i 0
    set count [expr {[llength $points] / 2}]
    foreach t $times {
        while {$i < $count - 2 && [lindex $points [expr {2 * $i + 2}]] <= $t} {
            incr i
        }
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] t0 v0 t1 v1
        if {$t <= $t0} {
            lappend result $v0
        } elseif {$t >= $t1} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# wrdata text of waves given as points, each vector after its own time
# column
proc wrdata_text {waves} {
    set times {}
    foreach wave $waves {
        foreach {t value} $wave {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set columns [lmap wave $waves {pwl_values $wave $times}]
    set lines {}
    set i 0
    foreach t $times {
        set fields {}
        foreach column $columns {
            lappend fields [format %.12e $t] [format %.12e [lindex $column $i]]
        }
        lappend lines [join $fields " "]
        incr i
    }
    return "[join $lines \n]\n"
}

# wrdata commands of a deck with their continuation lines, as a list of
# file name and vectors
proc deck_wrdata {deck} {
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set commands {}
    set reading 0
    foreach line $lines {
        if {[regexp {^wrdata\s+(\S+)\s+(.*)$} $line -> name rest]} {
            lappend commands [list $name [regexp -all -inline {\S+} $rest]]
            set reading 1
        } elseif {$reading && [regexp {^\+\s*(.*)$} $line -> rest]} {
            lset commands end 1 [concat [lindex $commands end 1] [regexp -all -inline {\S+} $rest]]
        } else {
            set reading 0
        }
    }
    return $commands
}

# a run refused with a message that holds the given words
proc refused_for {result words} {
    return [expr {[refused $result] && [string match -nocase "*$words*" [lindex $result 2]]}]
}

# points of a signal that pulses in each frame. A frame holds a list of
# pulses, each {rise fall} in seconds after the start of the frame with an
# optional third element that scales the high level.
proc pulse_points {starts frames transition high} {
    set points {}
    foreach t0 $starts pulses $frames {
        foreach pulse $pulses {
            lassign $pulse rise fall scale
            set level [expr {$scale eq "" ? $high : $scale * $high}]
            lappend points [expr {$t0 + $rise}] 0.0 [expr {$t0 + $rise + $transition}] $level \
                [expr {$t0 + $fall}] $level [expr {$t0 + $fall + $transition}] 0.0
        }
    }
    if {[llength $points] == 0} {
        return [list [lindex $starts 0] 0.0 [lindex $starts end] 0.0]
    }
    return $points
}

# pulses of P1 to P4 in one frame, one a phase a quarter of the period
# long less a gap at either end
proc quarter_pulses {period gap transition} {
    return [lmap k {0 1 2 3} {
        list [list [expr {$k * $period / 4 + $gap}] [expr {($k + 1) * $period / 4 - $gap - $transition}]]
    }]
}

# pulses of a frame whose P4 rises at the given offset, P2 and P3 shared
# out between the end of P1 and that rise
proc squeezed_pulses {period gap transition fourth} {
    set middle [expr {($period / 4 + $fourth) / 2}]
    return [list [lindex [quarter_pulses $period $gap $transition] 0] \
        [list [list [expr {$period / 4 + $gap}] [expr {$middle - $gap - $transition}]]] \
        [list [list [expr {$middle + $gap}] [expr {$fourth - 2 * $gap - $transition}]]] \
        [list [list $fourth [expr {$period - $gap - $transition}]]]]
}

# points of P1 to P4 over frames, quarter pulses unless changes (frame
# number to the pulses of its four phases) gives a frame others
proc phase_points {starts period gap transition high {changes {}}} {
    set frames {{} {} {} {}}
    set n 0
    foreach t0 $starts {
        set phases [quarter_pulses $period $gap $transition]
        if {[dict exists $changes $n]} {
            set phases [dict get $changes $n]
        }
        foreach k {0 1 2 3} {
            lset frames $k end+1 [lindex $phases $k]
        }
        incr n
    }
    return [lmap pulses $frames {pulse_points $starts $pulses $transition $high}]
}
