namespace eval noise_netlist {
    variable boltzmann 1.380649e-23

    # Each buffer input carries 16.6 fF single ended (its schematic gate
    # and the junctions of its two section-select switches), the figure
    # the capacitor ratio study is solved with. Cp is 0 fF, as there.
    variable switched 16.6e-15

    # One entry a sampling event of one half, in the order of the period:
    # event, switch, net stem on the side of the switch that takes the
    # source, phase in which the value changes, and the loop. A loop is
    # {sample C}, the capacitor C sampling a driven node, or
    # {series A B ...}, A in series with the sum of the rest.
    #
    # A buffer-input source changes in the phase of its half in which the
    # buffer output is not sampled, so it acts as the release at the end
    # of the half. B2 is sampled in both phases of each half, and a held
    # source on switch 8 or 9 would reach Cs3 or the hold in full, so the
    # releases of the B2 input carry no source.
    variable events {
        share_cs1_xa   2  S1  1 {series cs1 ci1 switched}
        sample_cs2_xa  5  B1O 1 {sample cs2}
        share_cs2_ya   6  S2  2 {series cs2 ci2 switched}
        sample_cs3_ya  12 B2O 2 {sample cs3}
        release_b1_xa  3  XA  2 {series switched ci1}
        share_cs3_xb   13 S3  3 {series cs3 ci3 switched}
        sample_cs2_xb  5  B1O 3 {sample cs2}
        share_cs2_yb   7  S2  4 {series cs2 ci4 switched}
        sample_hold    14 B2O 4 {sample hold}
        release_b1_xb  4  XB  4 {series switched ci3}
        input_cs1      1  IN  4 {sample cs1}
    }
}

# value of a SPICE number with an optional scale suffix
proc noise_netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> value suffix]} {
        error "\"$text\" is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# first assignment of a kit parameter in the files that a header includes
proc noise_netlist::kit_parameter {header name} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    foreach {- path} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?} $text] {
        if {![file readable $path]} {
            error "$header includes $path, which cannot be read"
        }
        set channel [open $path r]
        set included [read $channel]
        close $channel
        if {[regexp -line -nocase "^\[+.\]?\[^*\]*\\m$name\\s*=\\s*(\\S+)" $included -> value]} {
            return [noise_netlist::number $value]
        }
    }
    error "$header: no file it includes sets $name"
}

# capacitance of one MIM unit of side w by l (um) from the kit's model
proc noise_netlist::unit_capacitance {header w l} {
    set area [noise_netlist::kit_parameter $header camimc]
    set perimeter [noise_netlist::kit_parameter $header cpmimc]
    set bias [expr {([noise_netlist::kit_parameter $header m3_dw] \
        + [noise_netlist::kit_parameter $header tol_m3]) * 1e6}]
    set wc [expr {$w + $bias}]
    set lc [expr {$l + $bias}]
    return [expr {$area * $wc * $lc + 2.0 * $perimeter * ($wc + $lc)}]
}

# single-ended capacitances of the core from the unit counts of the sizes
# file; Ci2 and Ci4 sit between the halves and count twice
proc noise_netlist::capacitances {capacitors unit} {
    variable switched
    set result [dict create switched $switched]
    dict for {name count} [dict get $capacitors count] {
        set single [expr {$count * $unit}]
        if {$name in {ci2 ci4}} {
            set single [expr {2.0 * $single}]
        }
        dict set result $name $single
    }
    return $result
}

# the sources of one half: {name switch stem phase capacitance variance}
proc noise_netlist::sources {capacitances temperature} {
    variable boltzmann
    variable events
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    set result {}
    foreach {name switch stem phase loop} $events {
        set values {}
        foreach part [lrange $loop 1 end] {
            if {![dict exists $capacitances $part]} {
                error "no capacitance for $part of $name"
            }
            lappend values [dict get $capacitances $part]
        }
        if {[lindex $loop 0] eq "sample"} {
            set capacitance [lindex $values 0]
        } else {
            set first [lindex $values 0]
            set rest [tcl::mathop::+ {*}[lrange $values 1 end]]
            set capacitance [expr {$first * $rest / ($first + $rest)}]
        }
        lappend result [list $name $switch $stem $phase $capacitance [expr {$kt / $capacitance}]]
    }
    return $result
}

# statements of a netlist with continuation lines joined
proc noise_netlist::statements {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# MIM units on each capacitor of the core, checked against the sizes file
proc noise_netlist::check_units {text capacitors} {
    set unit [dict get $capacitors unit]
    set found [dict create]
    set inside 0
    foreach line [noise_netlist::statements $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "biquad_core"}]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x([a-z0-9]+)_([pn])[0-9]+$} [lindex $words 0] -> group half]} {
            continue
        }
        if {[string tolower [lindex $words 3]] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        set group [string tolower $group]
        foreach key {w l} {
            set value ""
            foreach word $words {
                if {[regexp -nocase "^$key=(\\S+)$" $word -> value]} {
                    break
                }
            }
            if {$value eq "" || abs([noise_netlist::number $value] - [dict get $unit $key]) > 1e-6} {
                error "[lindex $words 0] of biquad_core has $key = $value, not [dict get $unit $key]"
            }
        }
        if {$group in {ci2 ci4} || [string tolower $half] eq "p"} {
            dict incr found $group
        }
    }
    dict for {name count} [dict get $capacitors count] {
        set units [expr {[dict exists $found $name] ? [dict get $found $name] : 0}]
        if {$units != $count} {
            error "biquad_core holds $units units of $name, the sizes file $count"
        }
    }
}

# The source of each event goes in series with both devices of its
# transmission gate, on the named net, and returns the netlist text with
# the sources in biquad_core. A value is drawn once a frame while the
# switch is closed (twice for switch 5, which samples in phases 1 and 3).
# Phase 1 draws at first and each later phase a quarter period later.
#
# A window of 1.2 us holds each source at zero outside its own phase. A
# buffer-input switch closes a phase before its event, and a value held
# over from the last frame would reach the sample of the buffer output
# taken in that phase.
#
# Each draw reaches the series source through an RC of 20 ns, which
# settles in 0.3 us, because a trrandom source stepping in series with a
# closed switch stopped a run with a time step too small. A source that
# draws twice a frame draws 50 ns later, because its breakpoints came
# within 1e-20 s of those drawn once a frame and stopped a run the same
# way.
proc noise_netlist::insert {text sources first period scale} {
    set quarter [expr {$period / 4.0}]
    set stagger 50e-9
    set switches [dict create]
    foreach source $sources {
        lassign $source name switch stem phase capacitance variance
        dict lappend switches $switch $name $stem $phase $variance
    }

    set lines [noise_netlist::statements $text]
    set start -1
    set end -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq "biquad_core"} {
            set start $i
        } elseif {$keyword eq ".ends" && $start >= 0 && $end < 0} {
            set end $i
        }
    }
    if {$start < 0 || $end < 0} {
        error "no subcircuit biquad_core in the netlist"
    }

    set added {}
    foreach half {p n} {
        dict for {switch entries} $switches {
            set phases {}
            set variances {}
            foreach {name stem phase variance} $entries {
                if {$stem ne [lindex $entries 1]} {
                    error "switch $switch takes sources on two nets"
                }
                lappend phases $phase
                lappend variances $variance
            }
            if {[llength [lsort -unique $variances]] != 1} {
                error "switch $switch takes sources of unequal size"
            }
            set net [string toupper "[lindex $entries 1]$half"]
            set node "noise_$half$switch"
            foreach device {n p} {
                set instance "Xswitch_$half$switch$device"
                set index -1
                for {set i $start} {$i < $end} {incr i} {
                    if {[string equal -nocase [lindex [regexp -all -inline {\S+} [lindex $lines $i]] 0] $instance]} {
                        set index $i
                        break
                    }
                }
                if {$index < 0} {
                    error "biquad_core has no switch $instance"
                }
                set words [regexp -all -inline {\S+} [lindex $lines $index]]
                set terminal ""
                foreach position {1 3} {
                    if {[string equal -nocase [lindex $words $position] $net]} {
                        set terminal $position
                    }
                }
                if {$terminal eq ""} {
                    error "switch $instance of biquad_core is not on $net"
                }
                lset words $terminal $node
                lset lines $index [join $words " "]
            }

            # one draw for each phase the switch samples in
            set phases [lsort -integer $phases]
            foreach earlier [lrange $phases 0 end-1] later [lrange $phases 1 end] {
                if {($later - $earlier) * [llength $phases] != 4} {
                    error "switch $switch samples in phases $phases, not evenly through the frame"
                }
            }
            set step [expr {$period / [llength $phases]}]
            set delay [expr {$first + ([lindex $phases 0] - 1) * $quarter}]
            if {[llength $phases] > 1} {
                set delay [expr {$delay + $stagger}]
            }
            set sigma [expr {$scale * sqrt([lindex $variances 0])}]
            set draw "draw_$half$switch"
            set smooth "smooth_$half$switch"
            set window "window_$half$switch"
            lappend added \
                [format "Vdraw_%s%s %s 0 dc 0 trrandom(2 %.6g %.6g %.6g 0)" $half $switch $draw $step $delay $sigma] \
                "Rdraw_$half$switch $draw $smooth 1k" \
                "Cdraw_$half$switch $smooth 0 20p" \
                [format "Vwindow_%s%s %s 0 pulse(0 1 %.6g 20n 20n 1.16u %.6g)" \
                    $half $switch $window [expr {$delay - 30e-9}] $step] \
                "Bnoise_$half$switch $net $node V=v($smooth)*v($window)"
        }
    }
    return [join [concat [lrange $lines 0 [expr {$end - 1}]] $added [lrange $lines $end end]] \n]
}
