set bench [file dirname [file normalize [info script]]]
source [file join $bench sampled.tcl]
source [file join $bench cost_decks.tcl]

proc report {figures} {
    foreach run {filter core} {
        foreach name {cpu_s points iterations} {
            puts "${run}_$name = [dict get $figures $run $name]"
        }
    }
    foreach name {cpu_s points iterations} {
        set ratio [expr {double([dict get $figures filter $name]) / [dict get $figures core $name]}]
        puts [format "%s_ratio = %.3f" [string map {cpu_s cost} $name] $ratio]
    }
}

# Logs already written are judged with -logs, and -stages runs the ring
# alone stage by stage.
set usage "usage: cost.tcl ?-logs FILTER_LOG CORE_LOG? ?-stages?"
set mode [lindex $argv 0]
if {$mode eq "-logs"} {
    if {[llength $argv] != 3} {
        sampled::fail $usage
    }
    report [dict create filter [counters [lindex $argv 1]] core [counters [lindex $argv 2]]]
    exit 0
}
if {!([llength $argv] == 0 || ($mode eq "-stages" && [llength $argv] == 1))} {
    sampled::fail $usage
}
foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
    if {![info exists env($name)]} {
        sampled::fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set cells [sampled::read_text $env(SIGNOFF_NETLIST)]

if {$mode eq "-stages"} {
    dict for {stage -} $stages {
        sampled::write_text [file join $folder ring_$stage.spice] [stage_cells $cells $stage]
        sampled::write_text [file join $folder ring_$stage.sp] \
            [ring_deck $env(SIGNOFF_HEADER) [file join $folder ring_$stage.spice]]
        set counted [counters [sampled::simulate $folder ring_$stage]]
        foreach name {points iterations cpu_s} {
            puts "ring_${stage}_$name = [dict get $counted $name]"
        }
    }
    exit 0
}

# the two runs one after the other, each on one core
set figures [dict create]
dict for {run deck} $runs {
    sampled::write_text [file join $folder cost_$run.sp] \
        [short_deck [file join $bench $deck] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    dict set figures $run [counters [sampled::simulate $folder cost_$run]]
}
report $figures
