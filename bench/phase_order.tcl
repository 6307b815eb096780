source [file join [file dirname [info script]] sampled.tcl]

# A spacing of FRAME edges off by 1e-4 of the period moves the bandwidth
# by 1 Hz. P1 may lie up to an eighth of a CLK period (1/32 of a frame)
# from FRAME, and the held output is read at least a quarter of a CLK
# period inside its valid window.
namespace eval phase_order {
    variable spacing_tolerance 1e-4
    variable frame_tolerance 0.03125
    variable window_margin 0.0625
}

# the first of sorted times later than a given time, else empty
proc phase_order::first_after {times after} {
    foreach t $times {
        if {$t > $after} {
            return $t
        }
    }
    return ""
}

# whole frames of a record, at least least of them, as one {start phase4
# period} a frame (the rising edge of FRAME, the rising edge of P4 in that
# frame and the frame period)
proc phase_order::frames {path time frame phases {least 1}} {
    variable spacing_tolerance
    variable frame_tolerance

    if {[llength $phases] != 4} {
        error "four phase columns needed, not [llength $phases]"
    }

    # frame edges and period
    lassign [sampled::periodic_edges $path $time $frame FRAME $spacing_tolerance] edges period
    set whole [expr {[llength $edges] - 1}]
    if {$whole < $least} {
        sampled::fail "$path: $whole whole frames, at least $least needed"
    }
    set tolerance [expr {$frame_tolerance * $period}]

    # A frame takes the rises from half a CLK period before its FRAME edge
    # on, so that a P1 some way off FRAME is reported as such.
    set lead_window [expr {$period / 8}]

    # supply level from the highest phase
    set vdd 0.0
    foreach column $phases {
        set vdd [expr {max($vdd, [tcl::mathfunc::max {*}$column])}]
    }
    if {$vdd <= 0} {
        sampled::fail "$path: no phase rises above 0 V"
    }

    # A phase is taken as on from the moment it leaves the low band, so
    # two phases on at once are found before either is fully high.
    set low [expr {$sampled::decided_fraction * $vdd}]
    foreach column $phases number {1 2 3 4} {
        set rises($number) [sampled::crossings $time $column $low rising]
        set falls($number) [sampled::crossings $time $column $low falling]
    }

    # one pulse of each phase a frame, in order and apart
    set result {}
    set middles {}
    set labels {}
    foreach start [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set where [format "in the frame from %.9g s" $start]
        set ups {}
        foreach number {1 2 3 4} {
            set inside {}
            foreach t $rises($number) {
                if {$t >= $start - $lead_window && $t < $next - $lead_window} {
                    lappend inside $t
                }
            }
            if {[llength $inside] != 1} {
                sampled::fail "$path: P$number rises [llength $inside] times $where"
            }
            lappend ups [lindex $inside 0]
        }
        set lead [expr {[lindex $ups 0] - $start}]
        if {abs($lead) > $tolerance} {
            sampled::fail [format "%s: P1 rises %.3g ns %s FRAME %s" \
                $path [expr {abs($lead) * 1e9}] [expr {$lead < 0 ? "before" : "after"}] $where]
        }
        foreach earlier {1 2 3} later {2 3 4} {
            if {[lindex $ups $later-1] <= [lindex $ups $earlier-1]} {
                sampled::fail "$path: P$later rises before P$earlier $where"
            }
        }
        foreach number {1 2 3 4} up $ups {
            if {$number < 4} {
                set after P[expr {$number + 1}]
                set following [lindex $ups $number]
            } else {
                set after P1
                set following [first_after $rises(1) $up]
                if {$following eq ""} {
                    sampled::fail "$path: P1 does not rise after P4 $where"
                }
            }
            set fall [first_after $falls($number) $up]
            if {$fall eq "" || $fall > $following} {
                sampled::fail [format "%s: P%d and %s are on at once at %.9g s" $path $number $after $following]
            }
            lappend middles [expr {($up + $fall) / 2.0}]
            lappend labels "in the middle of P$number $where"
        }
        lappend result [list $start [lindex $ups 3] $period]
    }

    # levels decided in the middle of each pulse, FRAME high with P1 only
    foreach column [list {*}$phases $frame] name {P1 P2 P3 P4 FRAME} {
        set n 0
        foreach value [sampled::sample $time $column $middles] label $labels {
            set level [sampled::logic_level $path $name $value $vdd $label]
            set number [expr {$n % 4 + 1}]
            set expected [expr {$name eq "P$number" || ($name eq "FRAME" && $number == 1)}]
            if {$level != $expected} {
                sampled::fail "$path: $name is [expr {$level ? "high" : "low"}] $label"
            }
            incr n
        }
    }
    return $result
}

# instants a fraction of a period after the start of each frame, each
# inside the valid window from the start to the rise of P4
proc phase_order::instants {path frames fraction} {
    variable window_margin
    set instants {}
    foreach frame $frames {
        lassign $frame start phase4 period
        set t [expr {$start + $fraction * $period}]
        set margin [expr {$window_margin * $period}]
        if {$t < $start + $margin || $t > $phase4 - $margin} {
            sampled::fail [format "%s: the held output at %.9g s lies less than %g of a period inside the valid window from %.9g s to %.9g s" \
                $path $t $window_margin $start $phase4]
        }
        lappend instants $t
    }
    return $instants
}
