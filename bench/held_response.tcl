source [file join [file dirname [info script]] phase_order.tcl]

# The held output is read 3/8 of a period after FRAME rises, in the
# middle of phase 2 and far from every clock edge.
set sample_fraction 0.375
set least_step 1e-6
set input_tolerance 1e-3
set step_clearance 0.1
set drift_window 12
set least_after 40
set decay_window 20
set motion_limit 5e-4
set least_gain 0.01
set corner_drop_db 3.01

set path [sampled::data_path $argv held_response.txt]

# columns: held output, input (both differential), FRAME, P1 to P4
lassign [sampled::read_wrdata $path 7] time columns
lassign $columns held input frame p1 p2 p3 p4

# one held sample in the valid window of each whole frame
set frames [phase_order::frames $path $time $frame [list $p1 $p2 $p3 $p4]]
set instants [phase_order::instants $path $frames $sample_fraction]
set edges [lmap whole $frames {lindex $whole 0}]
set period [lindex $frames 0 2]

# step size and time from the input
set initial [lindex $input 0]
set final [lindex $input end]
set step [expr {$final - $initial}]
if {abs($step) < $least_step} {
    sampled::fail [format "%s: the input changes by %.3g V, no step" $path $step]
}
set slope [expr {$step > 0 ? "rising" : "falling"}]
set step_time [lindex [sampled::crossings $time $input [expr {($initial + $final) / 2.0}] $slope] 0]

# Cs1 takes the input at the end of phase 4, just before phase 1 rises;
# a step close to that edge would be sampled half way. A step half a CLK
# period from the CLK edges lies 0.12 of a frame period from phase 1.
foreach edge $edges {
    if {abs($step_time - $edge) < $step_clearance * $period} {
        sampled::fail [format "%s: the step at %.9g s lies within %g of a period of FRAME rising at %.9g s" \
            $path $step_time $step_clearance $edge]
    }
}

set before 0
foreach t $instants {
    if {$t < $step_time} {
        incr before
    }
}
set after [expr {[llength $instants] - $before}]
if {$before < $drift_window + 1} {
    sampled::fail "$path: $before periods before the step, at least [expr {$drift_window + 1}] needed"
}
if {$after < $least_after} {
    sampled::fail "$path: $after periods after the step, at least $least_after needed"
}

# held output and input once per period
set y [sampled::sample $time $held $instants]
set u [sampled::sample $time $input $instants]
set n 0
foreach value $u {
    set expected [expr {$n < $before ? $initial : $final}]
    if {abs($value - $expected) > $input_tolerance * abs($step)} {
        sampled::fail [format "%s: input %.6g V in period %d, expected %.6g V of a single step" \
            $path $value $n $expected]
    }
    incr n
}

# impulse response from the step on, per volt of step
set impulse {}
for {set n $before} {$n < [llength $y]} {incr n} {
    lappend impulse [expr {([lindex $y $n] - [lindex $y [expr {$n - 1}]]) / $step}]
}
set dc_gain [expr {abs(([lindex $y end] - [lindex $y [expr {$before - 1}]]) / $step)}]
if {$dc_gain < $least_gain} {
    sampled::fail [format "%s: the held output moves by %.3g of the step, no response" $path $dc_gain]
}

# Motion of the held output that the step did not cause is taken into the
# impulse response, and a tail past the record is lost. Each is held to
# 5e-4 of the dc response a period, over more than half a cycle of the
# slowest ring (11 periods). Cutting the core's record where its tail is
# at that level moves the figures by under 0.003 kHz and 0.015 dB at tt
# and slow_cold. The numerical noise is below 1e-5 of the dc response.
set drift 0.0
for {set n [expr {$before - $drift_window}]} {$n < $before} {incr n} {
    set drift [expr {max($drift, abs([lindex $y $n] - [lindex $y [expr {$n - 1}]]))}]
}
if {$drift > $motion_limit * $dc_gain * abs($step)} {
    sampled::fail [format "%s: the held output moves by %.3g of the dc response in a period before the step" \
        $path [expr {$drift / ($dc_gain * abs($step))}]]
}
set tail 0.0
foreach value [lrange $impulse end-[expr {$decay_window - 1}] end] {
    set tail [expr {max($tail, abs($value))}]
}
if {$tail > $motion_limit * $dc_gain} {
    sampled::fail [format "%s: the impulse response is still %.3g of the dc response in the last %d periods" \
        $path [expr {$tail / $dc_gain}] $decay_window]
}

# gain of the held output, with the zero-order hold
proc held_gain {frequency} {
    global impulse period
    set x [expr {acos(-1) * $frequency * $period}]
    set hold [expr {$x == 0 ? 1.0 : abs(sin($x) / $x)}]
    return [expr {[sampled::dtft_magnitude $impulse $period $frequency] * $hold}]
}
proc held_db {frequency} {
    return [expr {20.0 * log10([held_gain $frequency])}]
}

# first -3.01 dB point, from a scan in steps of fs/4000 and a bisection
set corner [expr {[held_gain 0.0] * 10.0 ** (-$corner_drop_db / 20.0)}]
set nyquist [expr {0.5 / $period}]
set points 2000
set below {}
for {set i 1} {$i <= $points} {incr i} {
    set f [expr {$nyquist * $i / $points}]
    if {[held_gain $f] <= $corner} {
        set below $f
        break
    }
}
if {$below eq ""} {
    sampled::fail [format "%s: the response does not fall %.2f dB below dc before %.6g kHz" \
        $path $corner_drop_db [expr {$nyquist / 1e3}]]
}
set above [expr {$below - $nyquist / $points}]
while {$below - $above > 0.01} {
    set middle [expr {($above + $below) / 2.0}]
    if {[held_gain $middle] <= $corner} {
        set below $middle
    } else {
        set above $middle
    }
}
set bandwidth [expr {($above + $below) / 2.0}]

set gain_1k [held_db 1e3]
set gain_10k [held_db 10e3]
set gain_30k [held_db 30e3]
puts [format "dc_gain_db = %.4f" [held_db 0.0]]
puts [format "bandwidth_khz = %.4f" [expr {$bandwidth / 1e3}]]
puts [format "attenuation_30k_db = %.4f" [expr {$gain_1k - $gain_30k}]]
puts [format "gain_1k_db = %.4f" $gain_1k]
puts [format "gain_10k_db = %.4f" $gain_10k]
puts [format "gain_30k_db = %.4f" $gain_30k]
