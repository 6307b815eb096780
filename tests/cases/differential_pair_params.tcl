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
    return [list {*}[lrange $found 0 2] [cellname list children $cell]]
}

proc names_parameter {message parameter} {
    return [expr {[lsearch -exact [split $message " ,:\""] $parameter] >= 0}]
}

proc run_cases {} {
    lappend ::auto_path [file join $::env(DIOBIQUAD_ROOT) tcl]
    package require diobiquad

    set cell differential_pair_params
    load $cell -silent
    box 0 0 0 0
    set good {-name dp -origin {0 0} -w 1.0 -l 4.0 -fingers 2 -load_type nfet
        -load_w 1.0 -load_l 4.0 -load_fingers 2 -load_wiring diodes -isolation true}
    set empty [contents $cell]

    foreach {name change parameter accepted} {
        odd_fingers         {-fingers 3}          -fingers      {even values from 2 to 8}
        no_fingers          {-fingers 0}          -fingers      {2 to 8}
        ten_fingers         {-fingers 10}         -fingers      {2 to 8}
        odd_load_fingers    {-load_fingers 5}     -load_fingers {even values from 2 to 8}
        w_below_range       {-w 0.41}             -w            {0.42 to 20}
        l_below_range       {-l 0.495}            -l            {0.5 to 20}
        load_l_above_range  {-load_l 20.01}       -load_l       {0.5 to 20}
        nfet_mirror         {-load_wiring mirror} -load_wiring  {with -load_type nfet: diodes}
        nfet_open           {-isolation false}    -isolation    {with -load_type nfet: true}
        isolation_maybe     {-isolation maybe}    -isolation    {true, false}
        unknown_load_type   {-load_type pnp}      -load_type    {nfet, pfet}
        unknown_name        {-width 1.0}          -width        {-load_wiring}
        w_off_grid          {-w 1.0025}           -w            {0.005 um grid}
        w_off_pitch         {-w 1.005}            -w            {multiples of 0.01 um}
        origin_off_grid     {-origin {0 0.001}}   -origin       {0.005 um grid}
    } {
        set arguments [dict merge $good $change]
        if {![catch {diobiquad::differential_pair {*}$arguments} message]} {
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

    set terminals [diobiquad::differential_pair {*}$good]
    set drawn [contents $cell]
    report good_call [expr {[lsort [dict keys $terminals]] eq {da db ga gb tail vdd} \
        && [lindex $drawn 0] ne {} && [llength [lindex $drawn 2]] == 8}] $drawn

    if {![catch {diobiquad::differential_pair {*}$good} message] \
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
