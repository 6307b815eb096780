set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench buffer_passes.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_buffer_passes.[pid]]
file mkdir $work

set period 5e-6
set sample_offset 25e-9
set pi [expr {acos(-1)}]

# Synthetic wrdata: points only around each sampling instant. Every
# column holds its true value up to the instant and a wrong value 30 ns
# after it, which is where a script sampling after the switch opens would
# read.
proc write_data {path distortion {periods 200} {columns 5} {late 0.7e-9}} {
    global period sample_offset pi
    set channel [open $path w]
    puts $channel [join [lrepeat $columns [format %.12e [expr {0.5e-3 + $late}]] 0.0] " "]
    for {set n 0} {$n < $periods} {incr n} {
        set theta [expr {2 * $pi * $n / 200.0}]
        set u [expr {0.5 * sin($theta)}]
        for {set phase 1} {$phase <= 4} {incr phase} {
            set t [expr {0.5e-3 + $n * $period + $phase * $period / 4 - $sample_offset}]
            set values [list $u $u $u $u $u]
            foreach {column level} [dict get $distortion $phase] {
                lset values $column [expr {0.99 * $u + $level * 0.5 * 0.99 * sin(3 * $theta)}]
            }
            foreach {dt good} {-1e-9 1 0 1 30e-9 0} {
                set line {}
                for {set c 0} {$c < $columns} {incr c} {
                    set v [expr {$good ? [lindex $values $c] : -1.0}]
                    lappend line [format %.12e [expr {$t + $dt}]] [format %.12e $v]
                }
                puts $channel [join $line " "]
            }
        }
    }
    close $channel
}

source [file join [file dirname [info script]] check.tcl]

# phase -> {column level}: columns 1 (Cs2), 3 (Cs3), 4 (hold)
set clean [dict create 1 {} 2 {} 3 {} 4 {}]

# hand figure: a third harmonic of 1e-3 of the fundamental is -60 dB
set path [file join $work hand.txt]
write_data $path [dict create 1 {} 2 {} 3 {} 4 {4 1e-3}]
lassign [run_script $path] status figures
check hand_third_harmonic [expr {$status == 0 && abs([dict get $figures thd_b2_section_b_db] + 60.0) < 0.05}]
check hand_worst_is_that_pass [expr {$status == 0 && abs([dict get $figures thd_db] + 60.0) < 0.05}]
check hand_gain [expr {$status == 0 && abs([dict get $figures gain_b2_section_b] - 0.99) < 1e-4}]
check clean_pass_low [expr {$status == 0 && [dict get $figures thd_b1_section_a_db] < -150}]
check hand_held_output [expr {$status == 0 && abs([dict get $figures held_thd_db] + 60.0) < 0.05}]

# the worst pass, in both orders
write_data $path [dict create 1 {1 1.778e-3} 2 {} 3 {} 4 {4 1e-3}]
lassign [run_script $path] status figures
check worst_first_order [expr {$status == 0 && abs([dict get $figures thd_db] + 55.0) < 0.05}]
write_data $path [dict create 1 {1 1e-3} 2 {} 3 {} 4 {4 1.778e-3}]
lassign [run_script $path] status figures
check worst_second_order [expr {$status == 0 && abs([dict get $figures thd_db] + 55.0) < 0.05}]

# section b of B1 reads Cs2 at the end of phase 3, not phase 1
write_data $path [dict create 1 {} 2 {} 3 {1 1e-3} 4 {}]
lassign [run_script $path] status figures
check phase_three_seen [expr {$status == 0 && abs([dict get $figures thd_b1_section_b_db] + 60.0) < 0.05 \
    && [dict get $figures thd_b1_section_a_db] < -150}]
check held_output_clean_when_only_phase_three_distorts [expr {$status == 0 && [dict get $figures held_thd_db] < -150}]

# data that stops 1 ns short of the last sampling instant fails; data
# that reaches it runs
set short [file join $work short.txt]
write_data $path $clean
set channel [open $path r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set channel [open $short w]
puts $channel [join [lrange $lines 0 end-1] \n]
close $channel
lassign [run_script $short] status
check just_reaches_last_sample [expr {$status == 0}]
set channel [open $short w]
puts $channel [join [lrange $lines 0 end-2] \n]
close $channel
lassign [run_script $short] status
check one_ns_short_fails [expr {$status != 0}]

# missing and garbled input
lassign [run_script [file join $work absent.txt]] status
check missing_file_fails [expr {$status != 0}]
set garbled [file join $work garbled.txt]
set channel [open $garbled w]
puts $channel [join [lrange $lines 0 10] \n]
puts $channel "5.000e-04 0.1 5.000e-04 x 5.000e-04 0.1 5.000e-04 0.1 5.000e-04 0.1"
puts $channel [join [lrange $lines 11 end] \n]
close $channel
lassign [run_script $garbled] status
check garbled_number_fails [expr {$status != 0}]
write_data $garbled $clean 200 4
lassign [run_script $garbled] status
check missing_column_fails [expr {$status != 0}]
set late [file join $work late.txt]
write_data $late $clean 200 5 49e-9
lassign [run_script $late] status
check start_49ns_late_runs [expr {$status == 0}]
write_data $late $clean 200 5 51e-9
lassign [run_script $late] status
check start_51ns_late_fails [expr {$status != 0}]
set channel [open $garbled w]
close $channel
lassign [run_script $garbled] status
check empty_file_fails [expr {$status != 0}]
lassign [run_script $path extra] status
check extra_argument_fails [expr {$status != 0}]

if {!$failed} {file delete -force $work}
exit $failed
