source [file join [file dirname [info script]] ring_order.tcl]

set steps {20 40 80 160 320 640}
set nets {ck ckb}
# twelve whole CLK periods from the first edge at 0.625 us
set stop 15.7e-6
set least_periods 8

namespace eval margin {}

proc margin::usage {} {
    sampled::fail "usage: [file tail $::argv0] ?-judge FOLDER?"
}

# whether the ring kept its order in one step's record: {1 ""} or
# {0 fault}. A record that is missing, garbled or short, a level between
# the bands or a start outside phase 1 ends the script instead.
proc margin::judge {record net} {
    global path time vdd stop least_periods
    set path $record
    if {![file exists $path]} {
        sampled::fail "$path: no record"
    }
    lassign [sampled::read_wrdata $path 6] time columns
    if {[lindex $time end] < $stop * (1 - 1e-9)} {
        sampled::fail [format "%s: the record ends at %.6g s, before the stop time of %.6g s" \
            $path [lindex $time end] $stop]
    }
    lassign [ring::clock_periods [lindex $columns 0]] vdd edges middles
    set periods [llength $middles]
    if {$periods < $least_periods} {
        sampled::fail "$path: $periods whole CLK periods, at least $least_periods needed"
    }
    set phases [lrange $columns 1 4]
    set half [expr {0.5 * $vdd}]

    # A capacitor on a node name that the ring does not have makes a node
    # of its own and loads nothing, so the loaded net must switch with CLK.
    set name [string toupper $net]
    set swings [llength [sampled::crossings $time [lindex $columns 5] $half rising]]
    if {$swings < $periods - 1} {
        sampled::fail "$path: $name rises $swings times in $periods CLK periods, so the load is not on the ring's $name"
    }

    # phase 1 from the start, then one phase after another
    set instants [concat [list [expr {([lindex $time 0] + [lindex $edges 0]) / 2.0}]] $middles]
    set labels [concat [list "before the first CLK rising edge"] [ring::period_labels 0 $periods]]
    set states [ring::phase_states "the ring" $phases $instants $labels]
    set high [lmap level [lindex $states 0] number {1 2 3 4} {expr {$level ? "P$number" : [continue]}}]
    if {$high ne "P1"} {
        sampled::fail "$path: the phases high before the first CLK rising edge are \"$high\", not P1 alone, so the ring did not start in phase 1"
    }

    # The first fault is reported, where order_start gives the last.
    for {set n 1} {$n < [llength $states]} {incr n} {
        set state [lindex $states $n]
        set phase [ring::one_hot $state]
        set previous [ring::one_hot [lindex $states [expr {$n - 1}]]]
        if {$phase == 0} {
            return [list 0 "[ring::describe $state] in CLK period [expr {$n - 1}]"]
        }
        if {$phase != $previous % 4 + 1} {
            return [list 0 "P$phase follows P$previous in CLK period [expr {$n - 1}]"]
        }
    }

    # each phase rising once in each frame of four periods
    set rises [lmap column $phases {sampled::crossings $time $column $half rising}]
    for {set frame 0} {4 * $frame + 4 < [llength $edges]} {incr frame} {
        set from [lindex $edges [expr {4 * $frame}]]
        set to [lindex $edges [expr {4 * $frame + 4}]]
        foreach times $rises number {1 2 3 4} {
            set count 0
            foreach t $times {
                if {$t >= $from && $t < $to} {
                    incr count
                }
            }
            if {$count != 1} {
                return [list 0 "P$number rises $count times in CLK periods [expr {4 * $frame}] to [expr {4 * $frame + 3}]"]
            }
        }
    }
    return [list 1 ""]
}

# The sweep stops at the first step that fails, so no step above a
# failure is run or judged. run writes a step's record; without it the
# records must be in the folder already.
proc margin::sweep {folder net run} {
    global steps
    set name [string toupper $net]
    set margin 0
    foreach step $steps {
        if {$run ne ""} {
            {*}$run $folder $net $step
        }
        lassign [judge [file join $folder ${net}_$step.txt] $net] held fault
        if {!$held} {
            puts "# $name fails at $step fF: $fault"
            return $margin
        }
        set margin $step
    }
    puts "# $name held every step, up to the largest, $margin fF"
    return $margin
}

# The options are those of the ring benches: with trapezoidal steps or
# the default charge tolerance the unloaded ring can lose its order, which
# would read as a load failure.
proc margin::deck {net step} {
    global env stop
    return [string map [list @NET@ $net @NAME@ [string toupper $net] @STEP@ $step @VDD@ $env(SIGNOFF_VDD) \
        @HEADER@ $env(SIGNOFF_HEADER) @CELLS@ $env(SIGNOFF_NETLIST) @STOP@ [format %.9g $stop]] \
{* load margin of clock_ring: @STEP@ fF on its clock net @NAME@
.include "@HEADER@"
.include "@CELLS@"
.param clock=1.25u edge=20n

VDD VDD 0 @VDD@
VCLK CLK 0 pulse(0 @VDD@ {clock/2} {edge} {edge} {clock/2-edge} {clock})
XRING CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD 0 clock_ring
CLOAD xring.@NET@ 0 @STEP@f
.ic v(xring.q1)=0 v(xring.q2)=0

.options method=gear reltol=1e-4 chgtol=1e-15
.control
tran 20n @STOP@ 0 20n
wrdata @NET@_@STEP@.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xring.@NET@)
.endc
.end
}]
}

proc margin::simulate {folder net step} {
    set name ${net}_$step
    file delete -force [file join $folder $name.txt]
    sampled::write_text [file join $folder $name.sp] [deck $net $step]

    # A load on a net that the ring lacks only warns, so those lines fail
    # the run too.
    sampled::simulate $folder $name {[Ss]ingular matrix|[Nn]on-existent node}
}

if {[llength $argv] == 2 && [lindex $argv 0] eq "-judge"} {
    set folder [lindex $argv 1]
    set run ""
} elseif {[llength $argv] == 0} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            sampled::fail "$name is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) <= 0} {
        sampled::fail "SIGNOFF_VDD is \"$env(SIGNOFF_VDD)\", not a supply level"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set env($name) [file normalize $env($name)]
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    cd $folder
    set run margin::simulate
} else {
    margin::usage
}

foreach net $nets {
    set margin($net) [margin::sweep $folder $net $run]
}
puts "ck_margin_ff = $margin(ck)"
puts "ckb_margin_ff = $margin(ckb)"
puts "load_margin_ff = [expr {min($margin(ck), $margin(ckb))}]"
