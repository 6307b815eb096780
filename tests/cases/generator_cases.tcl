set failed 0

proc report {name ok {detail ""}} {
    global failed
    if {$ok} {
        puts "PASS $name"
    } else {
        puts "FAIL $name $detail"
        incr failed
    }
}

# paint, labels, instances and subcells of the edit cell
proc contents {cell} {
    select clear
    box values -4000000 -4000000 4000000 4000000
    select area
    set found [what -list]
    select clear
    # Magic lists the instances in no fixed order, so each part is sorted.
    return [list {*}[lmap part [lrange $found 0 2] {lsort $part}] [lsort [cellname list children $cell]]]
}

proc names_parameter {message parameter} {
    return [expr {[lsearch -exact [split $message " ,:\""] $parameter] >= 0}]
}

# Each case changes the good parameters; the call must fail, name the
# parameter, give the accepted values and leave the cell as it was.
# Then the good call must return the terminals and draw its device cells,
# and a second call under the same name must fail and draw nothing.
proc check_generator {generator cell good cases terminals children} {
    load_package
    load $cell -silent
    box 0 0 0 0
    set empty [contents $cell]

    foreach {name change parameter accepted} $cases {
        set arguments [dict merge $good $change]
        if {![catch {$generator {*}$arguments} message]} {
            report $name 0 "no error"
        } elseif {![names_parameter $message $parameter]} {
            report $name 0 "error does not name $parameter: $message"
        } elseif {[string first $accepted $message] < 0} {
            report $name 0 "error does not give \"$accepted\": $message"
        } elseif {[contents $cell] ne $empty} {
            report $name 0 "cell is no longer empty: [contents $cell]"
        } else {
            report $name 1
        }
    }

    set result [$generator {*}$good]
    set drawn [contents $cell]
    report good_call [expr {[lsort [dict keys $result]] eq $terminals \
        && [lindex $drawn 0] ne {} && [llength [lindex $drawn 3]] == $children}] $drawn

    if {![catch {$generator {*}$good} message] \
            || ![names_parameter $message -name] || [contents $cell] ne $drawn} {
        report name_taken 0 $message
    } else {
        report name_taken 1
    }
}

# Each case changes the good parameters; the call must draw into a cell of
# the case's name, return the terminals and place the given number of
# device instances.
proc check_draws {generator good cases} {
    load_package
    foreach {name change terminals instances} $cases {
        load $name -silent
        box 0 0 0 0
        set arguments [dict merge $good $change]
        if {[catch {$generator {*}$arguments} result]} {
            report $name 0 "error: $result"
            continue
        }
        set paint [lindex [contents $name] 0]
        set placed [cellname list childinst $name]
        if {[lsort [dict keys $result]] ne $terminals} {
            report $name 0 "terminals [lsort [dict keys $result]]"
        } elseif {$paint eq {} || [llength $placed] != $instances} {
            report $name 0 "paint {$paint}, instances {$placed}"
        } else {
            report $name 1
        }
    }
}

proc load_package {} {
    lappend ::auto_path [file join $::env(DIOBIQUAD_ROOT) tcl]
    package require diobiquad
}

proc finish {script} {
    global failed
    if {[catch $script message]} {
        puts "FAIL harness $message"
        incr failed
    }
    exit [expr {$failed > 0}]
}
