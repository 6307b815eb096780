source [file join [file dirname [info script]] sampled.tcl]
source [file join [file dirname [info script]] phase_order.tcl]

# Spurs are taken at harmonics 1 and 4 of the frame rate (200 kHz and
# 800 kHz) against the 0.5 V amplitude of a 1 Vpp differential output.
set frames_used 8
set harmonics {1 4}
set reference 0.5

set path [sampled::data_path $argv clock_feedthrough.txt]

lassign [sampled::read_wrdata $path 7] time columns
lassign $columns outp outn frame p1 p2 p3 p4
set frames [phase_order::frames $path $time $frame [list $p1 $p2 $p3 $p4]]
if {[llength $frames] < $frames_used} {
    sampled::fail "$path: [llength $frames] whole frames, $frames_used needed"
}

# window of the last whole frames
set last [lindex $frames end]
set period [lindex $last 2]
set first [lindex $frames end-[expr {$frames_used - 1}] 0]
set stop [expr {[lindex $last 0] + $period}]
if {$stop > [lindex $time end]} {
    sampled::fail "$path: the last frame ends at $stop s, after the record"
}

set output {}
foreach p $outp n $outn {
    lappend output [expr {$p - $n}]
}

# Fourier coefficient over the window by the trapezoid rule on the
# simulator's time points, with both ends interpolated
proc coefficient {time values first stop frequency} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    lassign [sampled::sample $time $values [list $first $stop]] start end
    set points [list [list $first $start]]
    foreach t $time v $values {
        if {$t > $first && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop $end]
    set re 0.0
    set im 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set h [expr {0.5 * ($t1 - $t0)}]
        set re [expr {$re + $h * ($v0 * cos($w * $t0) + $v1 * cos($w * $t1))}]
        set im [expr {$im - $h * ($v0 * sin($w * $t0) + $v1 * sin($w * $t1))}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {2.0 * hypot($re, $im) / ($stop - $first)}]
}

set worst -Inf
foreach k $harmonics {
    set frequency [expr {$k / $period}]
    set amplitude [coefficient $time $output $first $stop $frequency]
    if {$amplitude <= 0} {
        sampled::fail "$path: the differential output holds nothing at [expr {$frequency / 1e3}] kHz"
    }
    set level [expr {20.0 * log10($amplitude / $reference)}]
    puts [format "spur_%dk_db = %.2f" [expr {round($frequency / 1e3)}] $level]
    set worst [expr {max($worst, $level)}]
}
puts [format "spur_db = %.2f" $worst]
