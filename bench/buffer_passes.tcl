source [file join [file dirname [info script]] sampled.tcl]

set period 5e-6
set gap 20e-9
set margin 5e-9
set samples 200

set path [sampled::data_path $argv buffer_passes.txt]

# columns: B1 input, Cs2, B2 input, Cs3, hold (differential)
lassign [sampled::read_wrdata $path 5] time columns
lassign $columns b1_input cs2 b2_input cs3 hold

# one sample per period, just before the end of each phase, so each
# pass is seen when its sampling switch opens
# ngspice saves its first point just after the transient's start, which
# lies on a clock period; up to 1% of a period late is taken as that period
set first [lindex $time 0]
set start [expr {floor($first / $period + 1e-9) * $period}]
if {$first - $start > 0.01 * $period} {
    sampled::fail "$path starts at $first s, more than 1% of a period after a clock period"
}
proc phase_ends {start phase} {
    global period gap margin samples
    set times {}
    for {set n 0} {$n < $samples} {incr n} {
        lappend times [expr {$start + $n * $period + $phase * $period / 4 - $gap - $margin}]
    }
    return $times
}

# each pass: name, phase, input, output
set passes [list \
    b1_section_a 1 $b1_input $cs2 \
    b2_section_a 2 $b2_input $cs3 \
    b1_section_b 3 $b1_input $cs2 \
    b2_section_b 4 $b2_input $hold]

# Only y = a u + c is fitted. Settling that depends on the sample held
# before is linear and lands on the fundamental, so the harmonics left in
# the residual are the pass's own distortion.
set worst -Inf
foreach {name phase input output} $passes {
    set times [phase_ends $start $phase]
    set u [sampled::sample $time $input $times]
    set y [sampled::sample $time $output $times]
    lassign [sampled::fit $u $y] gain offset
    set residual [lmap a $u b $y {expr {$b - $gain * $a - $offset}}]
    set linear [lmap a $u {expr {$gain * $a}}]
    set thd [sampled::thd_db $residual 1 $linear]
    puts [format "thd_%s_db = %.2f" $name $thd]
    puts [format "gain_%s = %.5f" $name $gain]
    if {$thd > $worst} {
        set worst $thd
    }
}
puts [format "thd_db = %.2f" $worst]

# held output, sampled where the hold stops tracking B2, against its own
# fundamental
set held [sampled::sample $time $hold [phase_ends $start 4]]
puts [format "held_thd_db = %.2f" [sampled::thd_db $held 1]]
