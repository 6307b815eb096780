source [file join [file dirname [info script]] sampled.tcl]

# deck, measurement, record and figure of each bench, and its worst draw
set benches {
    psrr {
        deck psrr.sp measure supply_rejection.tcl record supply_rejection.txt
        figure psrr_db worst least
    }
    feedthrough {
        deck feedthrough.sp measure clock_feedthrough.tcl record clock_feedthrough.txt
        figure spur_db worst greatest
    }
}
set seeds {1 2 3 4}
set imbalance 0.01

# capacitors the imbalance check may widen, with the nodes it saves
# besides the record for the hand estimate
set imbalanced {
    hold {}
    cs1 {v(xdut.xcore.xap) v(xdut.xcore.xan) v(xdut.p1)}
}

proc usage {} {
    sampled::fail "usage: [file tail $::argv0] psrr|feedthrough ?-draws N? ?-stop TIME? ?-imbalance hold|cs1?"
}

set bench_folder [file dirname [file normalize [info script]]]
if {[llength $argv] < 1 || ![dict exists $benches [lindex $argv 0]]} {
    usage
}
set bench [lindex $argv 0]
dict with benches $bench {}
set draws [llength $seeds]
set stop ""
set capacitor ""
for {set i 1} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -draws {
            set draws [lindex $argv [incr i]]
            if {![string is integer -strict $draws] || $draws < 1 || $draws > [llength $seeds]} {
                sampled::fail "-draws takes 1 to [llength $seeds], not \"$draws\""
            }
        }
        -stop {
            set stop [lindex $argv [incr i]]
            if {![regexp {^[0-9.]+[munp]?$} $stop]} {
                sampled::fail "-stop takes a SPICE time, not \"$stop\""
            }
        }
        -imbalance {
            set capacitor [lindex $argv [incr i]]
            if {![dict exists $imbalanced $capacitor]} {
                sampled::fail "-imbalance takes one of [dict keys $imbalanced], not \"$capacitor\""
            }
        }
        default {
            usage
        }
    }
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        sampled::fail "$name is not set"
    }
}


# The header must hold one mismatch switch and one seed line, so a
# header that sets them elsewhere fails here instead of running without
# mismatch.
set header [sampled::read_text $env(SIGNOFF_HEADER)]
foreach {pattern what} {
    {(?n)^\.param\s+MC_MM_SWITCH\s*=.*$} "mismatch switch"
    {(?n)^\.option\s+seed\s*=.*$} "seed"
} {
    set count [regexp -all -nocase $pattern $header]
    if {$count != 1} {
        sampled::fail "$env(SIGNOFF_HEADER): $count lines of the $what, 1 expected"
    }
}

# deck body after its title line
set deck_text [sampled::read_text [file join $bench_folder $deck]]
set body [join [lrange [split $deck_text \n] 1 end] \n]
if {$stop ne ""} {
    if {[regsub -nocase {(?n)^(tran\s+\S+\s+)\S+} $body "\\1$stop" body] != 1} {
        sampled::fail "$deck: no tran line to set the stop time on"
    }
}

# The imbalance check runs one draw without mismatch on a copy of the
# netlist with the units of one capacitor of the N half 1% wider.
set netlist $env(SIGNOFF_NETLIST)
set unbalanced [expr {$capacitor ne ""}]
if {$unbalanced} {
    set draws 1
    set cells [sampled::read_text $netlist]
    set pattern "(?ni)^(x${capacitor}_n\\d+\\s+\\S+\\s+\\S+\\s+sky130_fd_pr__cap_mim_m3_1\\s+(?:.*\\s)?w=)(\[0-9.\]+)"
    set patched ""
    set units 0
    set position 0
    foreach {match head width} [regexp -all -inline -indices $pattern $cells] {
        append patched [string range $cells $position [lindex $head 1]]
        set value [string range $cells {*}$width]
        append patched [format %.6g [expr {$value * (1 + $imbalance)}]]
        set position [expr {[lindex $width 1] + 1}]
        incr units
    }
    append patched [string range $cells $position end]
    if {$units == 0} {
        sampled::fail "$netlist: no unit of $capacitor in the N half to widen"
    }
    set netlist [file join $env(SIGNOFF_DIR) cells_imbalance.spice]
    sampled::write_text $netlist $patched
    set nodes [dict get $imbalanced $capacitor]
    if {[llength $nodes] > 0} {
        if {[regsub -nocase {(?n)^(\.endc)} $body "wrdata imbalance_nodes.txt $nodes\n\\1" body] != 1} {
            sampled::fail "$deck: no .endc to add the saved nodes before"
        }
    }
}

set values {}
for {set n 1} {$n <= $draws} {incr n} {
    set seed [lindex $seeds [expr {$n - 1}]]
    set mismatch [expr {$unbalanced ? 0 : 1}]
    set draw_header [regsub -nocase {(?n)^\.param\s+MC_MM_SWITCH\s*=.*$} $header ".param MC_MM_SWITCH=$mismatch"]
    set draw_header [regsub -nocase {(?n)^\.option\s+seed\s*=.*$} $draw_header ".option seed=$seed"]

    set folder [file join $env(SIGNOFF_DIR) draw_$n]
    file mkdir $folder
    file delete -force [file join $folder $record]
    set title [format "* %s draw %d, seed %d, mismatch %s" $bench $n $seed [expr {$mismatch ? "on" : "off"}]]
    sampled::write_text [file join $folder run.sp] "$title\n$draw_header\n.include $netlist\n$body"

    if {[catch {exec sh -c {cd "$1" && ngspice -b run.sp >run.log 2>&1} sh $folder} message]} {
        sampled::fail "draw $n: ngspice failed ($message), see [file join $folder run.log]"
    }
    # ngspice in batch mode can exit 0 after an analysis has stopped, so
    # its log is searched as well
    set log [sampled::read_text [file join $folder run.log]]
    if {[regexp -nocase -line {^.*(error|aborted|timestep too small).*$} $log line]} {
        sampled::fail "draw $n: ngspice reports \"[string trim $line]\""
    }

    if {[catch {exec tclsh [file join $bench_folder $measure] [file join $folder $record] 2>@1} output]} {
        sampled::fail "draw $n: $output"
    }
    set found ""
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            puts "draw_${n}_$name = $value"
            if {$name eq $figure} {
                set found $value
            }
        }
    }
    if {![string is double -strict $found]} {
        sampled::fail "draw $n: the measurement printed no $figure"
    }
    lappend values $found
}

set order [expr {$worst eq "least" ? "-increasing" : "-decreasing"}]
puts "$figure = [lindex [lsort -real $order $values] 0]"
