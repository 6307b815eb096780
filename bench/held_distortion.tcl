source [file join [file dirname [info script]] sampled.tcl]

# The held output is read 3/8 of a period after FRAME rises, in the
# middle of phase 2, inside the window where the output is valid.
set sample_fraction 0.375
set spacing_tolerance 1e-4
set samples 200

set path [sampled::data_path $argv held_distortion.txt]

# columns: held output (differential), FRAME, current of the VDD source,
# negative while the source delivers
lassign [sampled::read_wrdata $path 3] time columns
lassign $columns held frame supply

lassign [sampled::periodic_edges $path $time $frame FRAME $spacing_tolerance] edges period

# the last whole tone period of samples, and the frame periods they span
set instants [sampled::instants_after $edges $period $sample_fraction [lindex $time end]]
if {[llength $instants] < $samples} {
    sampled::fail "$path: [llength $instants] held samples, $samples needed"
}
set instants [lrange $instants end-[expr {$samples - 1}] end]
set values [sampled::sample $time $held $instants]
set thd [sampled::thd_db $values 1]

# mean supply current over the same whole periods, by the trapezoid rule
set first [expr {[lindex $instants 0] - $sample_fraction * $period}]
set last [expr {$first + $samples * $period}]
if {$last > [lindex $time end]} {
    set first [expr {$first - $period}]
    set last [expr {$last - $period}]
}
if {$first < [lindex $time 0]} {
    sampled::fail "$path: the record holds no $samples whole periods of supply current"
}
set charge 0.0
set t0 [lindex $time 0]
set i0 [lindex $supply 0]
foreach t1 [lrange $time 1 end] i1 [lrange $supply 1 end] {
    set a [expr {max($t0, $first)}]
    set b [expr {min($t1, $last)}]
    if {$b > $a} {
        set slope [expr {($i1 - $i0) / ($t1 - $t0)}]
        set ia [expr {$i0 + $slope * ($a - $t0)}]
        set ib [expr {$i0 + $slope * ($b - $t0)}]
        set charge [expr {$charge + 0.5 * ($ia + $ib) * ($b - $a)}]
    }
    set t0 $t1
    set i0 $i1
}
set supply_mean [expr {-$charge / ($last - $first)}]
if {$supply_mean <= 0} {
    sampled::fail [format "%s: mean supply current %.4g A, not drawn from VDD" $path $supply_mean]
}

puts [format "thd_db = %.2f" $thd]
puts [format "supply_ua = %.4f" [expr {$supply_mean * 1e6}]]
puts [format "output_amplitude_v = %.4f" [sampled::amplitude $values 1]]
