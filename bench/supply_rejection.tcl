source [file join [file dirname [info script]] sampled.tcl]
source [file join [file dirname [info script]] phase_order.tcl]

# The held output is read 3/8 of a period after FRAME rises, inside the
# window where it is valid. The tone is fitted over the last 60 held
# samples, and with 200 or more the DFT over one tone period is printed
# beside the fit.
set sample_fraction 0.375
set tone 1e3
set fit_samples 60
set period_samples 200
set least_supply 1e-3

set path [sampled::data_path $argv supply_rejection.txt]

lassign [sampled::read_wrdata $path 8] time columns
lassign $columns outp outn supply frame p1 p2 p3 p4
set frames [phase_order::frames $path $time $frame [list $p1 $p2 $p3 $p4]]
set instants [phase_order::instants $path $frames $sample_fraction]
set period [lindex $frames end 2]
if {[llength $instants] < $fit_samples} {
    sampled::fail "$path: [llength $instants] held samples, $fit_samples needed"
}

set output {}
foreach p [sampled::sample $time $outp $instants] n [sampled::sample $time $outn $instants] {
    lappend output [expr {$p - $n}]
}
set ripple [sampled::sample $time $supply $instants]

# least-squares fit of a cos(wt) + b sin(wt) + c at the tone; returns
# the amplitude and the rms residual
proc tone_fit {times values frequency} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    set matrix [lrepeat 3 [lrepeat 4 0.0]]
    foreach t $times v $values {
        set basis [list [expr {cos($w * $t)}] [expr {sin($w * $t)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset matrix $i 3 [expr {[lindex $matrix $i 3] + [lindex $basis $i] * $v}]
        }
    }
    for {set i 0} {$i < 3} {incr i} {
        set pivot [lindex $matrix $i $i]
        if {abs($pivot) < 1e-9 * [llength $times]} {
            sampled::fail "fit: the samples do not resolve the tone"
        }
        for {set k 0} {$k < 3} {incr k} {
            if {$k == $i} {
                continue
            }
            set factor [expr {[lindex $matrix $k $i] / $pivot}]
            for {set j $i} {$j < 4} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
        }
    }
    set terms {}
    for {set i 0} {$i < 3} {incr i} {
        lappend terms [expr {[lindex $matrix $i 3] / [lindex $matrix $i $i]}]
    }
    lassign $terms a b c
    set square 0.0
    foreach t $times v $values {
        set square [expr {$square + ($v - $a * cos($w * $t) - $b * sin($w * $t) - $c) ** 2}]
    }
    return [list [expr {hypot($a, $b)}] [expr {sqrt($square / [llength $times])}]]
}

proc rejection_db {supply output} {
    global path
    if {$supply < $::least_supply} {
        sampled::fail [format "%s: the supply tone is %.3g V, no tone" $path $supply]
    }
    if {$output <= 0} {
        sampled::fail "$path: the differential output holds nothing at the tone"
    }
    return [expr {20.0 * log10($supply / $output)}]
}

set window [expr {[llength $instants] - $fit_samples}]
set times [lrange $instants $window end]
lassign [tone_fit $times [lrange $ripple $window end] $tone] supply_amplitude
lassign [tone_fit $times [lrange $output $window end] $tone] output_amplitude residual
puts [format "psrr_db = %.2f" [rejection_db $supply_amplitude $output_amplitude]]
puts [format "output_uv = %.4f" [expr {$output_amplitude * 1e6}]]
puts [format "residual_uv = %.4f" [expr {$residual * 1e6}]]
puts [format "supply_mv = %.4f" [expr {$supply_amplitude * 1e3}]]

if {[llength $instants] >= $period_samples} {
    if {abs($period_samples * $period * $tone - 1.0) > 1e-3} {
        sampled::fail [format "%s: %d frame periods of %.9g s are not one tone period" $path $period_samples $period]
    }
    set last [lrange $output end-[expr {$period_samples - 1}] end]
    set supply_bin [sampled::amplitude [lrange $ripple end-[expr {$period_samples - 1}] end] 1]
    set output_bin [sampled::amplitude $last 1]
    puts [format "psrr_dft_db = %.2f" [rejection_db $supply_bin $output_bin]]
}
