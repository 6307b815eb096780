source [file join [file dirname [info script]] sampled.tcl]
source [file join [file dirname [info script]] phase_order.tcl]

# The held output is read 3/8 of a period after FRAME rises, in the
# middle of phase 2, inside the window where the output is valid.
set sample_fraction 0.375
set band {100.0 10e3}
set least_frames 64
set least_floor_frames 16
set input_limit 1e-6
set floor_limit 0.1
set settle_limit 0.125

if {[llength $argv] != 4} {
    sampled::fail "usage: [file tail $argv0] NOISE QUIET DC_GAIN_DB FIRST_CHANGE"
}
lassign $argv noise_path quiet_path dc_gain_db first_change
foreach {name value} [list DC_GAIN_DB $dc_gain_db FIRST_CHANGE $first_change] {
    if {![string is double -strict $value]} {
        sampled::fail "$name \"$value\" is not a number"
    }
}
set gain [expr {10.0 ** ($dc_gain_db / 20.0)}]

# held differential output and input once per whole frame
proc held_sequence {path} {
    global sample_fraction
    lassign [sampled::read_wrdata $path 7] time columns
    lassign $columns held input frame p1 p2 p3 p4
    set frames [phase_order::frames $path $time $frame [list $p1 $p2 $p3 $p4]]
    set instants [phase_order::instants $path $frames $sample_fraction]
    return [list $frames $instants [sampled::sample $time $held $instants] $time $input]
}

# one-sided power of each DFT bin of a sequence with its mean removed
proc bin_powers {values bins} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set powers {}
    for {set k 1} {$k <= $bins} {incr k} {
        set step [expr {2.0 * acos(-1) * $k / $n}]
        set re 0.0
        set im 0.0
        set j 0
        foreach v $values {
            set re [expr {$re + ($v - $mean) * cos($step * $j)}]
            set im [expr {$im - ($v - $mean) * sin($step * $j)}]
            incr j
        }
        lappend powers [expr {2.0 * ($re * $re + $im * $im) / ($n * $n)}]
    }
    return $powers
}

# noise record
lassign [held_sequence $noise_path] frames instants values - input_column
set count [llength $values]
if {$count < $least_frames} {
    sampled::fail "$noise_path: $count whole frames, at least $least_frames needed"
}
set low [tcl::mathfunc::min {*}$input_column]
set high [tcl::mathfunc::max {*}$input_column]
if {$high - $low > $input_limit} {
    sampled::fail [format "%s: the input moves by %.3g V, not a quiet input" $noise_path [expr {$high - $low}]]
}

# Each change of the noise sources must fall after its phase has risen
# and early enough to settle before the phase ends: phase 1 changes at
# FIRST_CHANGE plus whole frames, and phase 4 three quarters later.
set period [expr {([lindex $frames end 0] - [lindex $frames 0 0]) / ($count - 1)}]
foreach entry $frames {
    lassign $entry start phase4
    set change [expr {$first_change + round(($start - $first_change) / $period) * $period}]
    foreach {edge at} [list $start $change $phase4 [expr {$change + 0.75 * $period}]] {
        set lag [expr {$at - $edge}]
        if {$lag <= 0 || $lag > $settle_limit * $period} {
            sampled::fail [format "%s: a source changes %.3g us after its phase rises at %.9g s, not within 0 to %.3g us" \
                $noise_path [expr {$lag * 1e6}] $edge [expr {$settle_limit * $period * 1e6}]]
        }
    }
}

# Bin k holds the power from (k - 1/2) to (k + 1/2) bin widths. The mean
# is removed, so the first bin stands for the band from 0 Hz, where the
# kT/C noise is flat, and the band below half a bin is read at its density.
lassign $band lower upper
set resolution [expr {1.0 / ($count * $period)}]
set bins [expr {int(ceil($upper / $resolution + 0.5))}]
if {$bins > ($count - 1) / 2} {
    sampled::fail "$noise_path: $count frames do not resolve the band up to [expr {$upper / 1e3}] kHz"
}
set terms {}
set k 0
foreach power [bin_powers $values $bins] {
    incr k
    set from [expr {$k == 1 ? 0.0 : ($k - 0.5) * $resolution}]
    set to [expr {($k + 0.5) * $resolution}]
    set overlap [expr {min($to, $upper) - max($from, $lower)}]
    if {$overlap <= 0} {
        continue
    }
    set x [expr {acos(-1) * $k * $resolution * $period}]
    set hold [expr {(sin($x) / $x) ** 2}]
    lappend terms [expr {$power * $overlap / $resolution * $hold}]
}
set total [tcl::mathop::+ {*}$terms]
if {$total <= 0} {
    sampled::fail "$noise_path: no noise in the band"
}
set spread 0.0
foreach term $terms {
    set spread [expr {$spread + $term * $term}]
}
set irn [expr {sqrt($total) / $gain}]

# The ordinates of a periodogram spread as widely as their mean, so the
# band power is known to sqrt(sum of squares) and its root to half that.
set uncertainty [expr {0.5 * sqrt($spread) / $total * $irn}]

# The floor is the rms of the held output of the quiet record before its
# step, over the whole band to half the frame rate, which bounds it in
# the band.
lassign [held_sequence $quiet_path] - quiet_instants quiet_values quiet_time quiet_column
set initial [lindex $quiet_column 0]
set final [lindex $quiet_column end]
if {$final == $initial} {
    sampled::fail "$quiet_path: the input does not step"
}
set slope [expr {$final > $initial ? "rising" : "falling"}]
set step_time [lindex [sampled::crossings $quiet_time $quiet_column [expr {($initial + $final) / 2.0}] $slope] 0]
set before {}
foreach t $quiet_instants v $quiet_values {
    if {$t < $step_time} {
        lappend before $v
    }
}
if {[llength $before] < $least_floor_frames} {
    sampled::fail "$quiet_path: [llength $before] frames before the step, at least $least_floor_frames needed"
}
set mean [expr {[tcl::mathop::+ {*}$before] / double([llength $before])}]
set variance 0.0
foreach v $before {
    set variance [expr {$variance + ($v - $mean) ** 2}]
}
set floor [expr {sqrt($variance / [llength $before]) / $gain}]
if {$floor >= $floor_limit * $irn} {
    sampled::fail [format "%s: the floor of %.4g uV is not below %g of the result (%.4g uV)" \
        $quiet_path [expr {$floor * 1e6}] $floor_limit [expr {$irn * 1e6}]]
}

puts [format "irn_uv = %.3f" [expr {$irn * 1e6}]]
puts [format "irn_uncertainty_uv = %.3f" [expr {$uncertainty * 1e6}]]
puts [format "floor_uv = %.4g" [expr {$floor * 1e6}]]
puts [format "frames = %d" $count]
puts [format "resolution_hz = %.2f" $resolution]
