source [file join [file dirname [info script]] sampled.tcl]
source [file join [file dirname [info script]] phase_order.tcl]

# The held output is read 3/8 of a period after FRAME rises, in the
# middle of phase 2, inside the window where the output is valid.
set sample_fraction 0.375
set settle_shift 20
set settle_limit_db 0.02
set purity_limit 1e-3
set least_input 1e-3

# record, tone (Hz), frame periods of the window and tone periods in it
set tones {
    1k  1e3  200 1
    10k 10e3 20  1
    30k 30e3 20  3
}

set folder [sampled::data_folder $argv]

# gain of bin k, output against input, over the held samples at instants
# The input is read at the instants of the output rather than where Cs1
# takes it. Over a coherent window the bin of a sine has the same size
# wherever the sine is sampled.
proc window_gain {path held input time instants k} {
    global least_input purity_limit
    set u [sampled::sample $time $input $instants]
    set y [sampled::sample $time $held $instants]
    set n [llength $u]

    set amplitude [sampled::amplitude $u $k]
    if {$amplitude < $least_input} {
        sampled::fail [format "%s: input tone of %.3g V in bin %d, at least %g V needed" \
            $path $amplitude $k $least_input]
    }

    # The input must be the tone alone in the window, else the window is
    # not coherent or the tone is not the one the record is named for.
    set mean [expr {[tcl::mathop::+ {*}$u] / double($n)}]
    set power 0.0
    foreach value $u {
        set power [expr {$power + ($value - $mean) ** 2 / $n}]
    }
    set rest [expr {max(0.0, $power - $amplitude ** 2 / 2.0)}]
    set impurity [expr {sqrt($rest / ($amplitude ** 2 / 2.0))}]
    if {$impurity > $purity_limit} {
        sampled::fail [format "%s: %.3g of the input lies outside bin %d of %d samples" \
            $path $impurity $k $n]
    }

    set output [sampled::amplitude $y $k]
    if {$output <= 0} {
        sampled::fail "$path: no output in bin $k"
    }
    return [expr {$output / $amplitude}]
}

foreach {name frequency frames cycles} $tones {
    set path [file join $folder sine_$name.txt]

    # columns: held output, input (both differential), FRAME, phases 1 to 4
    lassign [sampled::read_wrdata $path 7] time columns
    lassign $columns held input frame p1 p2 p3 p4
    set whole [phase_order::frames $path $time $frame [list $p1 $p2 $p3 $p4]]

    set instants [phase_order::instants $path $whole $sample_fraction]
    set periods {}
    foreach entry $whole {
        lappend periods [lindex $entry 2]
    }
    set needed [expr {$frames + $settle_shift}]
    if {[llength $instants] < $needed} {
        sampled::fail "$path: [llength $instants] whole frame periods, $needed needed"
    }

    # the last window, and one the settling shift earlier
    set late [lrange $instants end-[expr {$frames - 1}] end]
    set early [lrange $instants end-[expr {$needed - 1}] end-$settle_shift]
    set gain [window_gain $path $held $input $time $late $cycles]
    set earlier [window_gain $path $held $input $time $early $cycles]
    set drift [expr {20.0 * log10($gain / $earlier)}]
    if {abs($drift) > $settle_limit_db} {
        sampled::fail [format "%s: the gain moves by %.4f dB over %d frame periods, not settled" \
            $path $drift $settle_shift]
    }

    # zero-order hold of the mean frame period, as in the response bench
    set frame_period [expr {[tcl::mathop::+ {*}[lrange $periods end-[expr {$frames - 1}] end]] / $frames}]
    set x [expr {acos(-1) * $frequency * $frame_period}]
    set hold [expr {abs(sin($x) / $x)}]
    dict set gains $name [expr {20.0 * log10($gain * $hold)}]
}

dict for {name gain} $gains {
    puts [format "gain_%s_db = %.4f" $name $gain]
}
puts [format "attenuation_30k_db = %.4f" [expr {[dict get $gains 1k] - [dict get $gains 30k]}]]
