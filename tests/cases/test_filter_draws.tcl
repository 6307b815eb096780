set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench filter_draws.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_filter_draws.[pid]]
file mkdir $work

source [file join [file dirname [info script]] filter_records.tcl]

# A stand-in for ngspice on PATH copies the record of the deck's seed
# from the records folder under the name the deck writes. A file
# fail_SEED makes it exit 1, and error_SEED makes it log an error.
file mkdir [file join $work bin]
set fake [write bin/ngspice {#!/bin/sh
seed=$(sed -n 's/^\.option seed=\([0-9]*\).*/\1/p' "$2")
record=$(sed -n 's/^wrdata \([^ ]*\).*/\1/p' "$2")
echo "Circuit: stand-in, seed $seed"
[ -e "$RECORDS/fail_$seed" ] && exit 1
[ -e "$RECORDS/error_$seed" ] && echo "Error: stand-in failure"
cp "$RECORDS/seed_$seed.txt" "$record"
}]
file attributes $fake -permissions 0755
set env(PATH) "[file join $work bin]:$env(PATH)"

set header [write header.spice "* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n"]
set cells [write cells.spice [join {
    "Xhold_p1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28"
    "Xhold_p2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28"
    "Xhold_n1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28"
    "Xhold_n2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28"
    "Xcs1_p1 S1P VSS sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28"
    "Xcs1_n1 S1N VSS sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28"
    ""
} \n]]

proc psrr_signals {amplitude t} {
    global vcm vdd pi
    set d [expr {$amplitude * sin(2 * $pi * 1e3 * $t)}]
    return [list [expr {$vcm + $d / 2}] [expr {$vcm - $d / 2}] [expr {$vdd + 10e-3 * sin(2 * $pi * 1e3 * $t)}]]
}
proc spur_signals {level t} {
    global vcm pi
    set d [expr {0.5 * 10 ** ($level / 20.0) * sin(2 * $pi * 200e3 * $t)}]
    return [list [expr {$vcm + $d / 2}] [expr {$vcm - $d / 2}]]
}

# records of one bench, one a seed, in a fresh records folder
set count 0
proc records {bench figures args} {
    global work count env
    set folder [file join $work records[incr count]]
    file mkdir $folder
    set seed 0
    foreach value $figures {
        incr seed
        if {$bench eq "psrr"} {
            filter_record records$count/seed_$seed.txt \
                [list psrr_signals [expr {10e-3 * 10 ** (-$value / 20.0)}]] first 300e-6 last 610e-6 {*}$args
        } else {
            filter_record records$count/seed_$seed.txt [list spur_signals $value] first 150e-6 last 200e-6 {*}$args
        }
    }
    set env(RECORDS) $folder
    return $folder
}

proc draws {bench args} {
    global work header cells env
    set folder [file join $work run[clock clicks]]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $cells
    set result [run_script $bench {*}$args]
    return [list {*}$result $folder]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 0.02}]
}
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the least rejection of unequal draws, least first and least last
records psrr {45 50 55 60}
set result [draws psrr]
check psrr_runs [expr {[lindex $result 0] == 0}]
check psrr_least_first [near [figure $result psrr_db] 45.0]
check psrr_each_draw [expr {[near [figure $result draw_1_psrr_db] 45.0] && [near [figure $result draw_4_psrr_db] 60.0]}]
records psrr {60 55 50 45}
check psrr_least_last [near [figure [draws psrr] psrr_db] 45.0]

# the greatest spur of unequal draws, greatest first and greatest last
records feedthrough {-65 -70 -75 -80}
set result [draws feedthrough]
check feedthrough_greatest_first [near [figure $result spur_db] -65.0]
records feedthrough {-80 -75 -70 -65}
check feedthrough_greatest_last [near [figure [draws feedthrough] spur_db] -65.0]

# each draw runs with the kit's mismatch on and a fixed seed of its draw
set folder [lindex $result 3]
set seeds_set 1
foreach n {1 2 3 4} {
    set deck [read_text [file join $folder draw_$n run.sp]]
    if {![regexp -line "^\\.option seed=$n\$" $deck] || ![regexp -line {^\.param MC_MM_SWITCH=1$} $deck]} {
        set seeds_set 0
    }
}
check mismatch_and_seeds [expr {$seeds_set}]

# a draw whose simulation fails, logs an error or leaves a garbled record
records psrr {45 50 55 60}
write [file join [file tail $env(RECORDS)] fail_3] ""
check failed_run_fails [run_failed [draws psrr]]
records psrr {45 50 55 60}
write [file join [file tail $env(RECORDS)] error_2] ""
check logged_error_fails [run_failed [draws psrr]]
set folder [records feedthrough {-65 -70 -75 -80}]
filter_record [file tail $folder]/seed_4.txt [list spur_signals -65] first 150e-6 last 200e-6 garble 7000
check garbled_record_fails [run_failed [draws feedthrough]]
file delete [file join $folder seed_2.txt]
check missing_record_fails [run_failed [draws feedthrough]]

# a header without its seed line, an unknown bench, a missing variable
records feedthrough {-65 -70 -75 -80}
set saved $header
set header [write header_unseeded.spice "* tt\n.param MC_MM_SWITCH=0\n.temp 27\n"]
check unseeded_header_fails [run_failed [draws feedthrough]]
set header $saved
check unknown_bench_fails [run_failed [draws noise]]
set env(SIGNOFF_DIR) [file join $work unset]
unset env(SIGNOFF_NETLIST)
check unset_netlist_fails [run_failed [run_script feedthrough]]

# the imbalance check: one draw without mismatch on a copy with the N
# hold units 1% wider, the netlist given untouched
records feedthrough {-70}
set result [draws feedthrough -imbalance hold]
set folder [lindex $result 3]
set deck [read_text [file join $folder draw_1 run.sp]]
set copy [read_text [file join $folder cells_imbalance.spice]]
check imbalance_runs [near [figure $result spur_db] -70.0]
check imbalance_one_draw [expr {![file exists [file join $folder draw_2]]}]
check imbalance_without_mismatch [regexp -line {^\.param MC_MM_SWITCH=0$} $deck]
check imbalance_widened [expr {[regexp -all {Xhold_n\d OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=6.3428 l=6.28} $copy] == 2
    && [regexp -all {Xhold_p\d OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28} $copy] == 2
    && [regexp -all {w=6.28 l=6.28} $copy] == 4}]
check imbalance_no_nodes [expr {![regexp {imbalance_nodes} $deck]}]
check netlist_untouched [expr {[read_text $cells] eq [read_text [file join $work cells.spice]]
    && ![regexp {6\.3428} [read_text $cells]]}]

# widening Cs1 saves the nodes it shares charge with, and an unknown
# capacitor fails
records psrr {45}
set folder [lindex [draws psrr -imbalance cs1] 3]
set deck [read_text [file join $folder draw_1 run.sp]]
check cs1_widened [regexp {Xcs1_n1 S1N VSS sky130_fd_pr__cap_mim_m3_1 w=6.3428 l=6.28} \
    [read_text [file join $folder cells_imbalance.spice]]]
check cs1_nodes_saved [regexp -line {^wrdata imbalance_nodes.txt v\(xdut.xcore.xap\) v\(xdut.xcore.xan\) v\(xdut.p1\)$} $deck]
check unknown_capacitor_fails [run_failed [draws psrr -imbalance ci2]]

# the stop time goes on the tran line
records psrr {45}
set folder [lindex [draws psrr -draws 1 -stop 1.31m] 3]
check stop_time_set [regexp -line {^tran 10n 1\.31m 450u 20n$} [read_text [file join $folder draw_1 run.sp]]]
check bad_draws_fail [run_failed [draws psrr -draws 5]]

if {!$failed} {
    file delete -force $work
}
exit $failed
