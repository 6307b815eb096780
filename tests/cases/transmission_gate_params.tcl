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

# paint, labels and subcells of the edit cell
proc contents {cell} {
    select clear
    box values -4000000 -4000000 4000000 4000000
    select area
    set found [what -list]
    select clear
    return [list [lindex $found 0] [lindex $found 1] [cellname list children $cell]]
}

proc names_parameter {message parameter} {
    return [expr {[lsearch -exact [split $message " ,:\""] $parameter] >= 0}]
}

proc run_cases {} {
    lappend ::auto_path [file join $::env(DIOBIQUAD_ROOT) tcl]
    package require diobiquad

    set cell transmission_gate_params
    load $cell -silent
    box 0 0 0 0
    set good {-name tg -origin {0 0} -w 1.0 -l 0.5 -fingers 1 -wiring switch}
    set empty [contents $cell]

    foreach {name change parameter accepted} {
        w_below_range   {-w 0.41}      -w       {0.42 to 20}
        w_above_range   {-w 20.005}    -w       {0.42 to 20}
        l_below_range   {-l 0.495}     -l       {0.5 to 20}
        no_fingers      {-fingers 0}   -fingers {1 to 8}
        nine_fingers    {-fingers 9}   -fingers {1 to 8}
        unknown_wiring  {-wiring nand} -wiring  {switch, inverter}
        w_not_a_number  {-w abc}       -w       {0.42 to 20}
        unknown_name    {-width 1.0}   -width   {-wiring}
        w_off_grid      {-w 0.4213}    -w       {0.005 um grid}
    } {
        set arguments [dict merge $good $change]
        if {![catch {diobiquad::transmission_gate {*}$arguments} message]} {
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

    set terminals [diobiquad::transmission_gate {*}$good]
    set drawn [contents $cell]
    report good_call [expr {[lsort [dict keys $terminals]] eq {a b gn gp vdd vss} \
        && [lindex $drawn 0] ne {} && [llength [lindex $drawn 2]] == 2}] $drawn

    if {![catch {diobiquad::transmission_gate {*}$good} message] \
            || ![names_parameter $message -name] || [contents $cell] ne $drawn} {
        report name_taken 0 $message
    } else {
        report name_taken 1
    }
}

if {[catch run_cases message]} {
    puts "FAIL harness $message"
    incr failed
}
exit [expr {$failed > 0}]
