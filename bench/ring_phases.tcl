source [file join [file dirname [info script]] ring_order.tcl]

set gap_fraction 0.1
set least_frames 2

# FRAME trails P1 by the delay of its own inverter under 20 fF. An edge of
# FRAME further than an eighth of a CLK period from the matching edge of
# P1 is taken as a fault, since the held output is timed from FRAME.
set frame_tolerance 0.125

set path [sampled::data_path $argv clock_ring.txt]

# columns: CLK, the eight phase signals of the loaded ring, FRAME and the
# supply current of the ring on the budget's supply
set names {P1 P2 P3 P4 PA PB P13 P234}
set sets {P1 {1} P2 {2} P3 {3} P4 {4} PA {1 2} PB {3 4} P13 {1 3} P234 {2 3 4}}
lassign [sampled::read_wrdata $path 11] time columns
set clk [lindex $columns 0]
foreach name $names column [lrange $columns 1 8] {
    set signal($name) $column
}
set frame [lindex $columns 9]
set current [lindex $columns 10]
set end [lindex $time end]

lassign [ring::clock_periods $clk] vdd edges middles
set periods [llength $middles]
if {$periods == 0} {
    sampled::fail "$path: no whole CLK period"
}
set last_edge [lindex $edges end]

# The loaded ring starts one-hot, so it is judged from the first CLK
# period: P1 to P4 one-hot and in order, and each union high in the
# periods of its phases.
set labels [ring::period_labels 0 $periods]
set phases [list $signal(P1) $signal(P2) $signal(P3) $signal(P4)]
set states [ring::phase_states "the loaded ring" $phases $middles $labels]
lassign [ring::order_start $states 0] start fault
if {$start > 0} {
    sampled::fail "$path: the loaded ring is out of order: $fault"
}
set current_phase [lmap state $states {ring::one_hot $state}]
foreach name {PA PB P13 P234} {
    foreach value [sampled::sample $time $signal($name) $middles] phase $current_phase label $labels {
        set level [ring::logic_level "$name of the loaded ring" $value $label]
        if {$level != ($phase in [dict get $sets $name])} {
            sampled::fail "$path: $name of the loaded ring is [expr {$level ? "high" : "low"}] $label, a period of P$phase"
        }
    }
}

# Edges count from the first CLK edge, since every edge of a phase or of
# FRAME trails a CLK edge.
set window [lindex $edges 0]

# FRAME: high exactly while P1 is
proc within {times from to} {
    return [lmap t $times {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
}
set half [expr {0.5 * $vdd}]
set frame_rises [within [sampled::crossings $time $frame $half rising] $window $last_edge]
if {[llength $frame_rises] == 0} {
    sampled::fail "$path: FRAME never rises"
}
if {[llength $frame_rises] < $least_frames + 1} {
    sampled::fail "$path: [expr {[llength $frame_rises] - 1}] whole frame periods, at least $least_frames needed"
}
foreach value [sampled::sample $time $frame $middles] phase $current_phase label $labels {
    set level [ring::logic_level FRAME $value $label]
    if {$level != ($phase == 1)} {
        sampled::fail "$path: FRAME is [expr {$level ? "high" : "low"}] $label, a period of P$phase"
    }
}
set tolerance [expr {$frame_tolerance * ($last_edge - [lindex $edges 0]) / $periods}]
set frame_delay -Inf
foreach slope {rising falling} {
    set ones [within [sampled::crossings $time $signal(P1) $half $slope] $window $last_edge]
    set others [within [sampled::crossings $time $frame $half $slope] $window $last_edge]
    if {[llength $ones] != [llength $others]} {
        sampled::fail "$path: P1 has [llength $ones] $slope edges and FRAME [llength $others]"
    }
    foreach one $ones other $others {
        if {abs($other - $one) > $tolerance} {
            sampled::fail [format "%s: FRAME's %s edge at %.9g s lies %.3g ns from that of P1" \
                $path $slope $other [expr {($other - $one) * 1e9}]]
        }
        if {$slope eq "rising"} {
            set frame_delay [expr {max($frame_delay, $other - $one)}]
        }
    }
}

# least gap from one signal falling to another of disjoint phases rising
proc disjoint {one other} {
    foreach phase $one {
        if {$phase in $other} {
            return 0
        }
    }
    return 1
}
set low [expr {$gap_fraction * $vdd}]
foreach name $names {
    set rises($name) [within [sampled::crossings $time $signal($name) $low rising] $window $last_edge]
    set falls($name) [within [sampled::crossings $time $signal($name) $low falling] $window $end]
}
set gap Inf
set pair ""
foreach falling $names {
    foreach rising $names {
        if {![disjoint [dict get $sets $falling] [dict get $sets $rising]]} {
            continue
        }
        set found 0
        foreach t $rises($rising) {
            set value [lindex [sampled::sample $time $signal($falling) [list $t]] 0]
            set fall ""
            if {$value > $low} {
                set fall $end
                foreach later $falls($falling) {
                    if {$later > $t} {
                        set fall $later
                        break
                    }
                }
            } else {
                foreach earlier $falls($falling) {
                    if {$earlier <= $t} {
                        set fall $earlier
                    }
                }
            }
            if {$fall eq ""} {
                continue
            }
            set found 1
            if {$t - $fall < $gap} {
                set gap [expr {$t - $fall}]
                set pair "$falling falling to $rising rising"
            }
        }
        if {!$found} {
            sampled::fail "$path: $rising never rises after $falling falls"
        }
    }
}

# least width of P1 to P4
set width Inf
foreach name {P1 P2 P3 P4} {
    set ups [within [sampled::crossings $time $signal($name) $half rising] $window $end]
    set downs [sampled::crossings $time $signal($name) $half falling]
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
puts [format "width_ns = %.3f" [expr {$width * 1e9}]]
puts [format "frame_delay_ns = %.3f" [expr {$frame_delay * 1e9}]]
puts [format "supply_ua = %.4f" [expr {$supply * 1e6}]]
