source [file join [file dirname [info script]] phase_order.tcl]

# The held output is read 3/8 of a period after FRAME rises, in the
# middle of phase 2, inside the window where the output is valid.
set sample_fraction 0.375
set samples 200

set path [sampled::data_path $argv held_distortion.txt]

# columns: held output (differential), FRAME, current of the VDD source
# (negative while the source delivers), P1 to P4
lassign [sampled::read_wrdata $path 7] time columns
lassign $columns held frame supply p1 p2 p3 p4

# the last whole tone period of frames
set frames [phase_order::frames $path $time $frame [list $p1 $p2 $p3 $p4] $samples]
set frames [lrange $frames end-[expr {$samples - 1}] end]
set instants [phase_order::instants $path $frames $sample_fraction]
set period [lindex $frames 0 2]
set values [sampled::sample $time $held $instants]
set thd [sampled::thd_db $values 1]

# mean supply current over the same frames, by the trapezoid rule
set first [lindex $frames 0 0]
set last [expr {$first + $samples * $period}]
if {$last > [lindex $time end]} {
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
