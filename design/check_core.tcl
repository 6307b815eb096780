proc fail {message} {
    puts stderr "check_core: $message"
    exit 1
}

source [file join [file dirname [info script]] spice_lines.tcl]

# subcircuits of the given files as {name {ports lines}}
proc read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set lines [read_lines $path]
        set name ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            switch -- [string tolower [lindex $words 0]] {
                .subckt {
                    if {$name ne ""} {
                        fail "$path: .subckt [lindex $words 1] inside $name"
                    }
                    set name [lindex $words 1]
                    set ports [lrange $words 2 end]
                    set body {}
                }
                .ends {
                    if {$name eq ""} {
                        fail "$path: .ends outside a .subckt"
                    }
                    dict set subckts $name [list $ports $body]
                    set name ""
                }
                default {
                    if {$name ne ""} {
                        lappend body $words
                    }
                }
            }
        }
        if {$name ne ""} {
            fail "$path: $name has no .ends"
        }
    }
    return $subckts
}

# Kit devices and instances of cells not in the files, with the nets of the
# top cell: {kind nets size} each. MOS drain and source are sorted.
proc flatten {subckts top {map {}} {prefix ""} {skip {}}} {
    if {![dict exists $subckts $top]} {
        fail "no subcircuit $top"
    }
    lassign [dict get $subckts $top] ports body
    set devices {}
    foreach words $body {
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] ne "X"} {
            fail "$top: $name is not a subcircuit or kit device"
        }
        set nets {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                if {[string tolower $key] in {w l}} {
                    if {![string is double -strict $value]} {
                        fail "$top: $name: $key=$value is not a number"
                    }
                    lappend params [string tolower $key]=[format %g $value]
                }
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {$model in $skip} {
            continue
        }
        set outer {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend outer [dict get $map $net]
            } else {
                lappend outer $prefix$net
            }
        }
        if {[string match sky130_fd_pr__*fet* $model]} {
            lassign $outer drain gate source body
            set pair [lsort [list $drain $source]]
            lappend devices [list $model [list {*}$pair $gate $body] [lsort $params]]
        } elseif {[dict exists $subckts $model]} {
            set inner_ports [lindex [dict get $subckts $model] 0]
            if {[llength $inner_ports] != [llength $outer]} {
                fail "$top: $name has [llength $outer] nets, $model has [llength $inner_ports] ports"
            }
            set inner [dict create]
            foreach port $inner_ports net $outer {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $subckts $model $inner "$prefix$name." $skip]
        } else {
            lappend devices [list $model $outer [lsort $params]]
        }
    }
    return $devices
}

# counts of each device signature
proc census {devices} {
    set counts [dict create]
    foreach device $devices {
        dict incr counts $device
    }
    return $counts
}

if {[llength $argv] != 5} {
    fail "usage: check_core.tcl FIXTURE CAPACITORS CORE RING FILTER"
}
lassign $argv fixture_path capacitors_path core_path ring_path filter_path

# the core fixture against the core, ideal clock left out and the two
# reference inputs of the fixture taken as the core's one
set fixture [read_subckts [list $fixture_path $capacitors_path]]
set core [read_subckts [list $core_path]]
set rename {}
foreach device [flatten $fixture fixture_core {} "" {fixture_clock}] {
    lappend rename [string map {IBIAS1 IBIAS IBIAS2 IBIAS} $device]
}
set wanted [census $rename]
set found [census [flatten $core biquad_core]]
set differences 0
foreach signature [lsort -unique [concat [dict keys $wanted] [dict keys $found]]] {
    set a [expr {[dict exists $wanted $signature] ? [dict get $wanted $signature] : 0}]
    set b [expr {[dict exists $found $signature] ? [dict get $found $signature] : 0}]
    if {$a != $b} {
        puts stderr "check_core: $signature: $a in the fixture, $b in biquad_core"
        incr differences
    }
}
if {$differences > 0} {
    fail "the core fixture and biquad_core differ in $differences device kinds"
}
puts "fixture_core and biquad_core: [llength $rename] devices agree"

# every net between the ring and the core joins ports of one name
set filter [read_subckts [list $filter_path]]
if {![dict exists $filter biquad_lpf]} {
    fail "$filter_path: no subcircuit biquad_lpf"
}
set ring [read_subckts [list $ring_path]]
if {![dict exists $ring clock_ring]} {
    fail "$ring_path: no subcircuit clock_ring"
}
set ring_ports [lindex [dict get $ring clock_ring] 0]
set core_ports [lindex [dict get $core biquad_core] 0]
set joined [dict create]
foreach words [lindex [dict get $filter biquad_lpf] 1] {
    set model [lindex $words end]
    set nets [lrange $words 1 end-1]
    switch -- $model {
        clock_ring {set ports $ring_ports}
        biquad_core {set ports $core_ports}
        default {fail "$filter_path: biquad_lpf holds $model, not only clock_ring and biquad_core"}
    }
    if {[llength $ports] != [llength $nets]} {
        fail "$filter_path: [lindex $words 0] has [llength $nets] nets, $model has [llength $ports] ports"
    }
    foreach port $ports net $nets {
        dict lappend joined $net $model:$port
    }
}
set phases 0
dict for {net members} $joined {
    set names [lsort -unique [lmap member $members {lindex [split $member :] 1}]]
    set models [lsort -unique [lmap member $members {lindex [split $member :] 0}]]
    if {[llength $models] > 1 && [llength $names] > 1} {
        fail "$filter_path: net $net joins [join $members {, }]"
    }
    if {[llength $models] > 1} {
        incr phases
    }
}
foreach port $core_ports {
    if {[regexp {^P} $port] && $port in $ring_ports} {
        set ok 0
        dict for {net members} $joined {
            if {"biquad_core:$port" in $members && "clock_ring:$port" in $members} {
                set ok 1
            }
        }
        if {!$ok} {
            fail "$filter_path: the core's $port is not on the ring's $port"
        }
    }
}
puts "biquad_lpf: $phases nets join the ring and the core, each on ports of one name"
