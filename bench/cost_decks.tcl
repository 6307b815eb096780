set stop 40e-6
set runs {filter distortion.sp core cost_core.sp}
set counters {
    iterations {Transient iterations}
    points     {Accepted timepoints}
    cpu_s      {Total analysis time \(seconds\)}
}

# counters of one ngspice log, from the rusage lines that end it
proc counters {log} {
    global counters
    set text [sampled::read_text $log]
    set result [dict create]
    dict for {name label} $counters {
        set found [regexp -all -inline -line "^$label = (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            sampled::fail "$log: [llength [lrange $found 1 end]] lines of '[string map {\\ {}} $label] =', expected one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value <= 0} {
            sampled::fail "$log: '[string map {\\ {}} $label] = $value' is not a positive number"
        }
        dict set result $name $value
    }
    return $result
}

# The deck's own record is cut to its first 40 us from time zero, and
# rusage replaces the wrdata line. Parameters that the deck takes from the
# corner (vdd={vdd}) come from the header instead.
proc short_deck {path header cells} {
    global stop
    set lines [split [sampled::read_text $path] \n]
    set out [list [lindex $lines 0] ".include \"$header\"" ".include \"$cells\""]
    set tran 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s} $line]} {
            set kept [lmap word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[regexp {^(\w+)=\{(\w+)\}$} $word -> name value] && $name eq $value} continue
                set word
            }]
            if {[llength $kept] > 0} {
                lappend out ".param [join $kept]"
            }
        } elseif {[regexp {^tran\s} $line]} {
            lappend out "tran 10n [format %.9g $stop] 0 20n" "rusage totiter traniter tranpoints accept time"
            incr tran
        } elseif {![regexp {^wrdata\s} $line]} {
            lappend out $line
        }
    }
    if {$tran != 1} {
        sampled::fail "$path: $tran tran lines, expected one"
    }
    return [join $out \n]
}

# The ring alone, stage by stage: its instance lines kept from the first
# stage up to the named one. A line of no stage fails, so that a stage
# added to the ring is not left out unseen.
set stages {
    source     {}
    input      {^Xinput_|^Xlogic_c}
    flip_flops {^XFF}
    delays     {^XD}
    decoders   {^XP|^Xlogic_f}
}

proc stage_cells {cells last} {
    global stages
    set keep {}
    dict for {stage pattern} $stages {
        if {$pattern ne ""} {lappend keep $pattern}
        if {$stage eq $last} break
    }
    set out {}
    set inside 0
    foreach line [split $cells \n] {
        if {[regexp -nocase {^\.subckt\s+clock_ring\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^X} $line]} {
            set known 0
            dict for {stage pattern} $stages {
                if {$pattern ne "" && [regexp $pattern $line]} {set known 1}
            }
            if {!$known} {
                sampled::fail "clock_ring holds [lindex $line 0], of no stage"
            }
            if {$keep eq "" || ![regexp [join $keep |] $line]} continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# CLK and the ring alone; outputs that no stage drives yet get a leak to
# ground
proc ring_deck {header cells} {
    global stop
    set leaks [join [lmap port {P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME} {
        set port "R$port $port 0 1e12"
    }] \n]
    return [string map [list @HEADER@ $header @CELLS@ $cells @LEAKS@ $leaks @STOP@ [format %.9g $stop]] \
{* clock ring alone, stage by stage
.include "@HEADER@"
.include "@CELLS@"
.param clock=1.25u edge=20n
VDD VDD 0 {vdd}
VCLK CLK 0 pulse(0 {vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})
XRING CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD 0 clock_ring
@LEAKS@
.options method=gear reltol=1e-4 chgtol=1e-15
.control
tran 10n @STOP@ 0 20n
rusage totiter traniter tranpoints accept time
.endc
.end
}]
}


