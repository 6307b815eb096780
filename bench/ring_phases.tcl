source [file join [file dirname [info script]] ring_order.tcl]

set gap_fraction 0.1
set least_frames 2

# FRAME is P1B through one more inverter under 20 fF, and the held output
# is timed from it, so an edge of FRAME more than 10 ns from the matching
# edge of P1 is a fault.
set frame_tolerance 10e-9

set path [sampled::data_path $argv clock_ring.txt]

# columns: CLK, the eight phase signals of the loaded ring, their
# complements, FRAME and the supply current of the ring on the budget's
# supply
set names {P1 P2 P3 P4 PA PB P13 P234}
set sets {P1 {1} P2 {2} P3 {3} P4 {4} PA {1 2} PB {3 4} P13 {1 3} P234 {2 3 4}}
lassign [sampled::read_wrdata $path 19] time columns
set clk [lindex $columns 0]
foreach name $names column [lrange $columns 1 8] complement [lrange $columns 9 16] {
    set signal($name) $column
    set signal(${name}B) $complement
}
set signal(FRAME) [lindex $columns 17]
set current [lindex $columns 18]
set end [lindex $time end]

# every output with its phases and whether it is high in them
set outputs {}
foreach name $names {
    dict set outputs $name [list [dict get $sets $name] 1]
}
foreach name $names {
    dict set outputs ${name}B [list [dict get $sets $name] 0]
}
dict set outputs FRAME {{1} 1}

lassign [ring::clock_periods $clk] vdd edges middles
set periods [llength $middles]
if {$periods == 0} {
    sampled::fail "$path: no whole CLK period"
}
set first_edge [lindex $edges 0]
set last_edge [lindex $edges end]

# crossings of a fraction of VDD, kept since most are asked for twice
proc crossings {name fraction slope} {
    global time signal vdd kept
    set key $name,$fraction,$slope
    if {![info exists kept($key)]} {
        set kept($key) [sampled::crossings $time $signal($name) [expr {$fraction * $vdd}] $slope]
    }
    return $kept($key)
}

proc within {times from to} {
    return [lmap t $times {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
}

proc level_at {name t} {
    global time signal
    return [lindex [sampled::sample $time $signal($name) [list $t]] 0]
}

proc described {name} {
    return [expr {$name eq "FRAME" ? "FRAME" : "$name of the loaded ring"}]
}

# The loaded ring starts one-hot, so it is judged from the first CLK
# period: P1 to P4 one-hot and in order, and every other output high or
# low in the middle of each period as its phases require.
set labels [ring::period_labels 0 $periods]
set phases [list $signal(P1) $signal(P2) $signal(P3) $signal(P4)]
set states [ring::phase_states "the loaded ring" $phases $middles $labels]
lassign [ring::order_start $states 0] start fault
if {$start > 0} {
    sampled::fail "$path: the loaded ring is out of order: $fault"
}
set current_phase [lmap state $states {ring::one_hot $state}]

# FRAME never rising is told apart from FRAME in the wrong periods
set frame_rises [within [crossings FRAME 0.5 rising] $first_edge $last_edge]
if {[llength $frame_rises] == 0} {
    sampled::fail "$path: FRAME never rises"
}
if {[llength $frame_rises] < $least_frames + 1} {
    sampled::fail "$path: [expr {[llength $frame_rises] - 1}] whole frame periods, at least $least_frames needed"
}

dict for {name output} $outputs {
    lassign $output phases polarity
    foreach value [sampled::sample $time $signal($name) $middles] phase $current_phase label $labels {
        set level [ring::logic_level [described $name] $value $label]
        if {$level != (($phase in $phases) == $polarity)} {
            sampled::fail "$path: [described $name] is [expr {$level ? "high" : "low"}] $label, a period of P$phase"
        }
    }
}

# unions high and their complements low across their inner boundaries
foreach name {PA PB P13 P234} {
    set phases [dict get $sets $name]
    for {set n 1} {$n < $periods} {incr n} {
        set before [lindex $current_phase [expr {$n - 1}]]
        set after [lindex $current_phase $n]
        if {$before ni $phases || $after ni $phases} {
            continue
        }
        set from [lindex $middles [expr {$n - 1}]]
        set to [lindex $middles $n]
        foreach output [list $name ${name}B] polarity {1 0} {
            set extreme [level_at $output $from]
            set at $from
            foreach t $time value $signal($output) {
                if {$t > $from && $t < $to && ($polarity ? $value < $extreme : $value > $extreme)} {
                    set extreme $value
                    set at $t
                }
            }
            if {$polarity && $extreme < 0.9 * $vdd} {
                sampled::fail [format "%s: %s dips to %.3g V at %.9g s, inside its phases P%d and P%d at CLK edge %d" \
                    $path [described $output] $extreme $at $before $after $n]
            }
            if {!$polarity && $extreme > 0.1 * $vdd} {
                sampled::fail [format "%s: %s rises to %.3g V at %.9g s, inside the phases P%d and P%d of %s at CLK edge %d" \
                    $path [described $output] $extreme $at $before $after $name $n]
            }
        }
    }
}

# Each edge of an output crosses 10%, half and 90% of VDD in turn. An
# output that turns back between them has a runt or a dip, however
# shallow, and is refused.
proc check_edges {name from to} {
    global path
    set events {}
    foreach fraction {0.1 0.5 0.9} rank {0 1 2} {
        foreach slope {rising falling} {
            set order [expr {$slope eq "rising" ? $rank : 2 - $rank}]
            foreach t [crossings $name $fraction $slope] {
                if {$t > $from && $t < $to} {
                    lappend events [list $t $slope $rank $order]
                }
            }
        }
    }

    # Ties come from a step crossing several levels at once, so they are
    # ordered along the edge before the stable sort by time.
    set events [lsort -real -index 0 [lsort -integer -index 3 $events]]
    set high [ring::logic_level [described $name] [level_at $name $from] "at CLK edge 0"]
    set crossed 0
    set previous $from
    set levels {"10% of VDD" "half VDD" "90% of VDD"}
    foreach event $events {
        lassign $event t slope rank
        set wanted [expr {$high ? 2 - $crossed : $crossed}]
        if {$slope ne ($high ? "falling" : "rising") || $rank != $wanted} {
            set reached [lindex $levels $rank]
            set missed [lindex $levels [expr {$high ? $rank - 1 : $rank + 1}]]
            if {$high} {
                set what "a dip: it falls through $reached at [format %.9g $previous] s and rises back at [format %.9g $t] s"
            } else {
                set what "a runt: it rises through $reached at [format %.9g $previous] s and falls back at [format %.9g $t] s"
            }
            sampled::fail "$path: [described $name] has $what without reaching $missed"
        }
        set previous $t
        incr crossed
        if {$crossed == 3} {
            set high [expr {!$high}]
            set crossed 0
        }
    }
    ring::logic_level [described $name] [level_at $name $to] "at the last CLK edge"
}
foreach name [dict keys $outputs] {
    check_edges $name $first_edge $last_edge
}

# Whole frames run from a CLK edge that starts P1 to the fourth edge
# after it, which holds every edge that the four periods start.
set frames {}
for {set n 0} {$n + 4 <= $periods} {incr n} {
    if {[lindex $current_phase $n] == 1} {
        lappend frames [list [lindex $edges $n] [lindex $edges [expr {$n + 4}]]]
    }
}
if {[llength $frames] < $least_frames} {
    sampled::fail "$path: [llength $frames] whole frames from a CLK edge of P1, at least $least_frames needed"
}
dict for {name output} $outputs {
    set phases [lindex $output 0]
    set starts 0
    foreach phase $phases {
        if {($phase == 1 ? 4 : $phase - 1) ni $phases} {
            incr starts
        }
    }
    foreach frame $frames {
        lassign $frame from to
        foreach slope {rising falling} {
            set count [llength [lmap t [crossings $name 0.5 $slope] {expr {$t >= $from && $t < $to ? $t : [continue]}}]]
            if {$count != $starts} {
                sampled::fail [format "%s: %s %s %d times in the frame from %.9g s to %.9g s, %d expected" \
                    $path [described $name] [expr {$slope eq "rising" ? "rises" : "falls"}] $count $from $to $starts]
            }
        }
    }
}

# FRAME: edges with those of P1
set frame_delay -Inf
foreach slope {rising falling} {
    set ones [within [crossings P1 0.5 $slope] $first_edge $last_edge]
    set others [within [crossings FRAME 0.5 $slope] $first_edge $last_edge]
    if {[llength $ones] != [llength $others]} {
        sampled::fail "$path: P1 has [llength $ones] $slope edges and FRAME [llength $others]"
    }
    foreach one $ones other $others {
        if {abs($other - $one) > $frame_tolerance} {
            sampled::fail [format "%s: FRAME's %s edge at %.9g s lies %.3g ns from that of P1, more than %.3g ns" \
                $path $slope $other [expr {($other - $one) * 1e9}] [expr {$frame_tolerance * 1e9}]]
        }
        if {$slope eq "rising"} {
            set frame_delay [expr {max($frame_delay, $other - $one)}]
        }
    }
}

# least gap from one switch turning off to another of disjoint phases
# turning on: phases falling to phases rising through 10% of VDD, and
# complements rising to complements falling through 90%
proc disjoint {one other} {
    foreach phase $one {
        if {$phase in $other} {
            return 0
        }
    }
    return 1
}
proc least_gap {suffix fraction off on} {
    global path names sets first_edge last_edge end vdd
    set level [expr {$fraction * $vdd}]
    set gap Inf
    set pair ""
    foreach ending $names {
        set offs [within [crossings $ending$suffix $fraction $off] $first_edge $end]
        foreach starting $names {
            if {![disjoint [dict get $sets $ending] [dict get $sets $starting]]} {
                continue
            }
            set found 0
            foreach t [within [crossings $starting$suffix $fraction $on] $first_edge $last_edge] {
                set value [level_at $ending$suffix $t]
                set conducting [expr {$off eq "falling" ? $value > $level : $value < $level}]
                set stop ""
                if {$conducting} {
                    set stop $end
                    foreach later $offs {
                        if {$later > $t} {
                            set stop $later
                            break
                        }
                    }
                } else {
                    foreach earlier $offs {
                        if {$earlier <= $t} {
                            set stop $earlier
                        }
                    }
                }
                if {$stop eq ""} {
                    continue
                }
                set found 1
                if {$t - $stop < $gap} {
                    set gap [expr {$t - $stop}]
                    set pair "$ending$suffix $off to $starting$suffix $on"
                }
            }
            if {!$found} {
                set verbs {rising rises falling falls}
                sampled::fail "$path: $starting$suffix never [dict get $verbs $on] after $ending$suffix [dict get $verbs $off]"
            }
        }
    }
    return [list $gap $pair]
}
lassign [least_gap "" $gap_fraction falling rising] phase_gap phase_pair
lassign [least_gap B [expr {1 - $gap_fraction}] rising falling] complement_gap complement_pair
if {$complement_gap < $phase_gap} {
    set gap $complement_gap
    set pair $complement_pair
} else {
    set gap $phase_gap
    set pair $phase_pair
}

# least width of P1 to P4
set width Inf
foreach name {P1 P2 P3 P4} {
    set ups [within [crossings $name 0.5 rising] $first_edge $end]
    set downs [crossings $name 0.5 falling]
    foreach up $ups {
        foreach down $downs {
            if {$down > $up} {
                set width [expr {min($width, $down - $up)}]
                break
            }
        }
    }
}
if {$width == Inf} {
    sampled::fail "$path: no whole pulse of P1 to P4"
}

# mean supply current over whole frames
proc mean_between {time values from to} {
    lassign [sampled::sample $time $values [list $from $to]] first last
    set sum 0.0
    set t0 $from
    set v0 $first
    foreach t $time v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v0 + $v) * ($t - $t0)}]
        set t0 $t
        set v0 $v
    }
    set sum [expr {$sum + 0.5 * ($v0 + $last) * ($to - $t0)}]
    return [expr {$sum / ($to - $from)}]
}
set supply [expr {-[mean_between $time $current [lindex $frame_rises 0] [lindex $frame_rises end]]}]

puts [format "gap_ns = %.3f" [expr {$gap * 1e9}]]
puts "# least gap: $pair"
puts [format "# phases %.3f ns, %s; complements %.3f ns, %s" \
    [expr {$phase_gap * 1e9}] $phase_pair [expr {$complement_gap * 1e9}] $complement_pair]
puts [format "width_ns = %.3f" [expr {$width * 1e9}]]
puts [format "frame_delay_ns = %.3f" [expr {$frame_delay * 1e9}]]
puts [format "supply_ua = %.4f" [expr {$supply * 1e6}]]
