set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench ring_margin.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_ring_margin.[pid]]
file mkdir $work

source [file join [file dirname [info script]] ring_records.tcl]

# phase of each CLK period of a ring in order, P1 before the first edge
proc in_order {periods} {
    set states {}
    for {set n 0} {$n <= $periods} {incr n} {
        set state {0 0 0 0}
        lset state [expr {$n % 4}] 1
        lappend states $state
    }
    return $states
}

# points of a signal from its level before the first edge and a sorted
# list of changes, each {time level}
proc wave_points {initial changes finish} {
    global vdd ramp
    set points [list 0.0 [expr {$initial * $vdd}]]
    set level $initial
    foreach change $changes {
        lassign $change t next
        lappend points $t [expr {$level * $vdd}] [expr {$t + $ramp}] [expr {$next * $vdd}]
        set level $next
    }
    lappend points $finish [expr {$level * $vdd}]
    return $points
}

# Synthetic wrdata of one step: CLK, P1 to P4 and the loaded net. Each
# phase changes 2 ns (falling) or 60 ns (rising) after a CLK edge in a
# 4 ns ramp. states sets the four levels of chosen CLK periods (-1 before
# the first edge), pulses adds {phase from to} high pulses within a
# period, net ck follows CLK and ckb its complement, and flat holds the
# loaded net low.
proc step_record {args} {
    global rise_delay fall_delay vdd
    set options [dict merge [dict create \
        periods 12 states {} pulses {} net ck flat 0 vectors 6 end {}] $args]
    dict with options {}
    if {$end eq ""} {
        set end [finish $periods]
    }
    set levels [in_order $periods]
    dict for {n state} $states {
        lset levels [expr {$n + 1}] $state
    }
    set waves [list [clk_points $periods]]
    for {set k 0} {$k < 4} {incr k} {
        set changes {}
        for {set n 1} {$n <= $periods} {incr n} {
            set from [lindex $levels [expr {$n - 1}] $k]
            set to [lindex $levels $n $k]
            if {$to != $from} {
                set delay [expr {$to > $from ? $rise_delay : $fall_delay}]
                lappend changes [list [expr {[edge [expr {$n - 1}]] + $delay}] $to]
            }
        }
        foreach pulse $pulses {
            lassign $pulse phase from to
            if {$phase == $k + 1} {
                lappend changes [list $from 1] [list $to 0]
            }
        }
        set changes [lsort -real -index 0 $changes]
        lappend waves [wave_points [lindex $levels 0 $k] $changes [finish $periods]]
    }
    if {$flat} {
        lappend waves [list 0.0 0.0 [finish $periods] 0.0]
    } elseif {$net eq "ck"} {
        lappend waves [clk_points $periods]
    } else {
        lappend waves [concat {*}[lmap {t v} [clk_points $periods] {list $t [expr {$vdd - $v}]}]]
    }
    set text [wrdata_text [lrange $waves 0 [expr {$vectors - 1}]]]
    if {$end < [finish $periods]} {
        set kept {}
        foreach line [split [string trimright $text \n] \n] {
            if {[lindex $line 0] <= $end} {
                lappend kept $line
            }
        }
        set text "[join $kept \n]\n"
    }
    return $text
}

# The ring advances twice at every second edge, P3 pulsing between, as the
# schematic does under 160 fF on CK: phases 1, 2, 4, 1, 2, 4.
proc twice {periods} {
    global rise_delay
    set states {}
    set pulses {}
    set order {2 4 1}
    for {set n 0} {$n < $periods} {incr n} {
        set state {0 0 0 0}
        lset state [expr {[lindex $order [expr {$n % 3}]] - 1}] 1
        dict set states $n $state
        if {$n % 3 == 1} {
            set t [expr {[edge $n] + $rise_delay}]
            lappend pulses [list 3 $t [expr {$t + 0.2e-6}]]
        }
    }
    return [list states $states pulses $pulses]
}

# kinds of step record
proc kind_options {kind net} {
    switch -- $kind {
        good {
            return [list net $net]
        }
        twice {
            return [list net $net {*}[twice 12]]
        }
        no_p3 {
            set states {}
            foreach n {1 5 9} {
                dict set states $n {0 0 0 0}
            }
            return [list net $net states $states]
        }
        glitch {
            return [list net $net pulses [list [list 1 [expr {[edge 5] + 0.8e-6}] [expr {[edge 5] + 0.9e-6}]]]]
        }
    }
    error "unknown kind $kind"
}

# a folder of step records, each net given as step and kind pairs; a
# step left out has no record
set count 0
proc records {nets} {
    global work count
    set folder [file join $work records[incr count]]
    file mkdir $folder
    dict for {net steps} $nets {
        foreach {step kind} $steps {
            write_record [file join $folder ${net}_$step.txt] [step_record {*}[kind_options $kind $net]]
        }
    }
    return $folder
}

proc write_record {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc all_good {} {
    return {20 good 40 good 80 good 160 good 320 good 640 good}
}

proc judged {folder} {
    return [run_script -judge $folder]
}

proc margins {result ck ckb load} {
    return [expr {[near $result ck_margin_ff $ck 0] && [near $result ckb_margin_ff $ckb 0]
        && [near $result load_margin_ff $load 0]}]
}

proc figure {result name} {
    return [dict get [lindex $result 1] $name]
}

# a ring in order at every step
set result [judged [records [dict create ck [all_good] ckb [all_good]]]]
check in_order_holds [margins $result 640 640 640]
check all_held_said [regexp -line {^# CK held every step.*640 fF$} [lindex $result 2]]

# a ring that advances twice in a period, a phase that never rises, a
# phase that rises twice in a frame
set result [judged [records [dict create ck {20 twice} ckb [all_good]]]]
check twice_fails [margins $result 0 640 0]
check twice_said [regexp -line {^# CK fails at 20 fF: P4 follows P2 in CLK period 1$} [lindex $result 2]]
set result [judged [records [dict create ck {20 good 40 no_p3} ckb [all_good]]]]
check missing_phase_fails [margins $result 20 640 20]
check missing_phase_said [regexp -line {^# CK fails at 40 fF: no phase is high in CLK period 1$} [lindex $result 2]]
set result [judged [records [dict create ck [all_good] ckb {20 good 40 good 80 good 160 glitch}]]]
check second_rise_fails [margins $result 640 80 80]
check second_rise_said [regexp -line {^# CKB fails at 160 fF: P1 rises 2 times in CLK periods 4 to 7$} [lindex $result 2]]

# the last held step of each net, CK failing first and CKB failing first
set result [judged [records [dict create ck {20 good 40 good 80 good 160 twice} \
    ckb {20 good 40 good 80 good 160 good 320 good 640 twice}]]]
check ck_fails_first [margins $result 80 320 80]
set result [judged [records [dict create ck {20 good 40 good 80 good 160 good 320 good 640 twice} \
    ckb {20 good 40 twice}]]]
check ckb_fails_first [margins $result 320 20 20]

# steps above a failure are neither run nor counted
set result [judged [records [dict create ck {20 good 40 twice 80 good 160 good 320 good 640 good} ckb [all_good]]]]
check step_after_failure_ignored [margins $result 20 640 20]
set result [judged [records [dict create ck {20 twice 40 good} ckb {20 good 40 twice 80 good}]]]
check first_step_failure_ignores_rest [margins $result 0 20 0]

# The row's limit, 40 fF, lies on a step, so the figure just below it is
# 20 fF from 40 fF failing and the one at it is 40 fF from 80 fF failing.
set toml [read_text [file join $root signoff clock_ring.toml]]
set limits {}
foreach row {ring_load_margin ring_load_margin_mismatch} {
    if {[regexp "name = \"$row\"\nfigure = \"clock_ring_margin.load_margin_ff\"\nmin = (\\S+)\n" $toml -> minimum]} {
        lappend limits $minimum
    }
}
check rows_limit_40 [expr {$limits eq {40 40}}]
set limit [lindex $limits 0]
set result [judged [records [dict create ck [all_good] ckb {20 good 40 twice}]]]
check below_limit_judged [expr {[margins $result 640 20 20] && [figure $result load_margin_ff] < $limit}]
set result [judged [records [dict create ck {20 good 40 good 80 twice} ckb [all_good]]]]
check at_limit_judged [expr {[margins $result 40 640 40] && [figure $result load_margin_ff] >= $limit}]

# records that cannot be judged
set folder [records [dict create ck {20 good 80 good} ckb [all_good]]]
check missing_record_fails [refused [judged $folder]]
check missing_folder_fails [refused [judged [file join $work absent]]]
set folder [records [dict create ck [all_good] ckb [all_good]]]
write_record [file join $folder ckb_80.txt] [step_record net ckb periods 7]
check seven_period_record_fails [refused [judged $folder]]
write_record [file join $folder ckb_80.txt] [step_record net ckb end 12e-6]
check record_cut_short_fails [refused [judged $folder]]
write_record [file join $folder ckb_80.txt] ""
check empty_record_fails [refused [judged $folder]]
set lines [split [string trimright [step_record net ckb] \n] \n]
set fields [regexp -all -inline {\S+} [lindex $lines 30]]
lset fields 3 1.2.3
write_record [file join $folder ckb_80.txt] [join [lreplace $lines 30 30 [join $fields " "]] \n]
check garbled_record_fails [refused [judged $folder]]
write_record [file join $folder ckb_80.txt] [step_record net ckb vectors 5]
check missing_column_fails [refused [judged $folder]]
write_record [file join $folder ckb_80.txt] [step_record net ckb states {4 {0 0 0.5 0}}]
check undecided_level_fails [refused [judged $folder]]
write_record [file join $folder ckb_80.txt] [step_record net ckb flat 1]
check unloaded_net_fails [refused [judged $folder]]
write_record [file join $folder ckb_80.txt] [step_record net ckb states {-1 {0 1 0 0}}]
check start_outside_phase_1_fails [refused [judged $folder]]
check extra_argument_fails [refused [run_script -judge $folder extra]]

# A stand-in for ngspice on PATH copies the record of the deck's step from
# the records folder under the name the deck writes. A file fail_STEP
# makes it exit 1, and error_STEP makes it log an error.
file mkdir [file join $work bin]
set fake [write bin/ngspice {#!/bin/sh
name=$(basename "$2" .sp)
record=$(sed -n 's/^wrdata \([^ ]*\).*/\1/p' "$2")
echo "Circuit: stand-in, $name"
[ -e "$RECORDS/fail_$name" ] && exit 1
[ -e "$RECORDS/error_$name" ] && echo "Error: stand-in failure"
[ -e "$RECORDS/$name.txt" ] && cp "$RECORDS/$name.txt" "$record"
exit 0
}]
file attributes $fake -permissions 0755
set env(PATH) "[file join $work bin]:$env(PATH)"
set header [write header.spice "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=3.3\n"]
set cells [write cells.spice ".subckt clock_ring CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD VSS\n.ends\n"]

proc swept {records} {
    global env work header cells
    set env(RECORDS) $records
    set folder [file join $work run[clock clicks]]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $cells
    set env(SIGNOFF_VDD) 3.3
    return [list {*}[run_script] $folder]
}

set records [records [dict create ck {20 good 40 good 80 good 160 twice 320 good 640 good} ckb [all_good]]]
set result [swept $records]
set folder [lindex $result 3]
check run_sweeps [margins $result 80 640 80]
check run_stops_at_failure [expr {[file exists [file join $folder ck_160.sp]] && ![file exists [file join $folder ck_320.sp]]
    && [file exists [file join $folder ckb_640.sp]]}]
set deck [read_text [file join $folder ckb_320.sp]]
check deck_title [string match "\\* *" $deck]
check deck_includes [expr {[regexp -line "^\\.include \"$header\"\$" $deck] && [regexp -line "^\\.include \"$cells\"\$" $deck]}]
check deck_load [expr {[regexp -all -line {^C\S* xring\.ckb 0 320f$} $deck] == 1 && ![regexp {xring\.ck } $deck]}]
check deck_ring [regexp -line {^X\S+ CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD 0 clock_ring$} $deck]
check deck_clock [expr {[regexp -line {^VDD VDD 0 3\.3$} $deck]
    && [regexp -line {^VCLK CLK 0 pulse\(0 3\.3 \{clock/2\} \{edge\} \{edge\} \{clock/2-edge\} \{clock\}\)$} $deck]
    && [regexp -line {^\.param clock=1\.25u edge=20n$} $deck]}]
check deck_start [regexp -line {^\.ic v\(xring\.q1\)=0 v\(xring\.q2\)=0$} $deck]
check deck_options [expr {[regexp -line {^\.options method=gear reltol=1e-4 chgtol=1e-15$} $deck]
    && [regexp -line {^tran 20n 1\.57e-05 0 20n$} $deck]}]
check deck_record [regexp -line {^wrdata ckb_320\.txt v\(clk\) v\(p1\) v\(p2\) v\(p3\) v\(p4\) v\(xring\.ckb\)$} $deck]

# a run that crashes, logs an error or leaves no record
write [file join [file tail $records] fail_ckb_80] ""
check crashed_run_fails [refused [swept $records]]
file delete [file join $records fail_ckb_80]
write [file join [file tail $records] error_ck_40] ""
check logged_error_fails [refused [swept $records]]
file delete [file join $records error_ck_40]
file delete [file join $records ckb_20.txt]
check record_not_written_fails [refused [swept $records]]
set env(SIGNOFF_VDD) high
check bad_supply_fails [refused [run_script]]
unset env(SIGNOFF_NETLIST)
check unset_netlist_fails [refused [run_script]]

if {!$failed} {
    file delete -force $work
}
exit $failed
