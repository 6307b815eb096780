source [file join $env(DIOBIQUAD_ROOT) tests cases generator_cases.tcl]

# Sample the centre line of each side of a drawn ring. Every sample must
# find the tap or its contact, and the ring must carry its net.
proc check_closed {name kind terminals net} {
    set layers [dict get {psub {mvpsubdiff mvpsubdiffcont} nwell {mvnsubdiff mvnsubdiffcont}
        dnwell {mvnsubdiff mvnsubdiffcont}} $kind]
    lassign [dict get $terminals tap box] x1 y1 x2 y2
    set inset 0.145
    set left [expr {$x1 + $inset}]
    set right [expr {$x2 - $inset}]
    set bottom [expr {$y1 + $inset}]
    set top [expr {$y2 - $inset}]
    set gaps {}
    foreach {a1 b1 a2 b2} [list $left $bottom $right $bottom  $left $top $right $top \
            $left $bottom $left $top  $right $bottom $right $top] {
        set steps [expr {int(round(max($a2 - $a1, $b2 - $b1) / 0.05))}]
        for {set k 0} {$k <= $steps} {incr k} {
            set x [diobiquad::snap [expr {$a1 + ($a2 - $a1) * $k / double($steps)}]]
            set y [diobiquad::snap [expr {$b1 + ($b2 - $b1) * $k / double($steps)}]]
            diobiquad::set_box [list $x $y [expr {$x + 0.005}] [expr {$y + 0.005}]]
            select area
            set found [lindex [what -list] 0]
            select clear
            if {[llength [lmap layer $layers {expr {$layer in $found ? $layer : [continue]}}]] == 0} {
                lappend gaps "$x $y"
            }
        }
    }
    set nets [lsort -unique [lmap {key value} $terminals {dict get $value net}]]
    if {[llength $gaps] > 0} {
        report ${name}_closed 0 "no tap at [lrange $gaps 0 3]"
    } elseif {$nets ne [list $net]} {
        report ${name}_closed 0 "nets $nets"
    } else {
        report ${name}_closed 1
    }
}

finish {
    check_generator diobiquad::guard_ring guard_ring_params \
        {-name ring -kind psub -box {0 0 2 1} -spacing 0.37 -width 0.29 -net VSS -rails bottom} {
        spacing_below_psub     {-spacing 0.365}                        -spacing {0.37 to 20}
        spacing_above_range    {-spacing 20.005}                       -spacing {0.37 to 20}
        spacing_below_nwell    {-kind nwell -spacing 0.265}            -spacing {0.27 to 20}
        spacing_below_dnwell   {-kind dnwell -box {0 0 2 2} -spacing 0.755} -spacing {0.76 to 20}
        spacing_not_a_number   {-spacing wide}                         -spacing {0.37 to 20}
        spacing_off_grid       {-spacing 0.3712}                       -spacing {0.005 um grid}
        width_below_minimum    {-width 0.285}                          -width   {0.29 to 2}
        width_above_range      {-width 2.005}                          -width   {0.29 to 2}
        width_off_grid         {-width 0.2913}                         -width   {0.005 um grid}
        unknown_kind           {-kind pwell}                           -kind    {psub, nwell, dnwell}
        no_kind                {-kind {}}                              -kind    {required}
        zero_width_box         {-box {1 0 1 1}}                        -box     {urx > llx}
        zero_height_box        {-box {0 1 2 1}}                        -box     {ury > lly}
        inverted_box           {-box {2 0 0 1}}                        -box     {urx > llx}
        box_of_three           {-box {0 0 2}}                          -box     {{llx lly urx ury}}
        box_garbled            {-box {0 0 2 1x}}                       -box     {{llx lly urx ury}}
        box_off_grid           {-box {0 0 2 1.001}}                    -box     {0.005 um grid}
        dnwell_box_too_small   {-kind dnwell -spacing 0.76 -box {0 0 0.675 5}} -box {at least 0.68 um}
        unknown_rail           {-rails {bottom middle}}                -rails   {bottom, top, left, right}
        repeated_rail          {-rails {left left}}                    -rails   {distinct}
        no_rails               {-rails {}}                             -rails   {required}
        net_with_space         {-net {V DD}}                           -net     {letters, digits}
        no_net                 {-net {}}                               -net     {required}
        unknown_name           {-gap 1.0}                              -gap     {-rails}
    } {bottom tap} 0

    check_draws diobiquad::guard_ring \
        {-name ring -box {0 0 2 1} -net VSS -rails bottom} {
        psub_ring      {-kind psub -rails {bottom top left right}}   {bottom left right tap top} 0
        nwell_ring     {-kind nwell -net VDD -rails right}           {right tap} 0
        dnwell_ring    {-kind dnwell -net VDD -box {0 0 1 1} -rails top} {tap top} 0
        wide_ring      {-kind psub -spacing 1.0 -width 0.6}          {bottom tap} 0
    }

    # closure and nets of one ring of each kind, in a cell of their own
    load guard_ring_closed -silent
    box 0 0 0 0
    set psub [diobiquad::guard_ring -name inner -kind psub -box {0 0 2 1} -net B -rails left]
    check_closed psub psub $psub B
    set dnwell [diobiquad::guard_ring -name outer -kind dnwell -box [dict get $psub tap box] \
        -net VDD -rails {right top}]
    check_closed dnwell dnwell $dnwell VDD
    set nwell [diobiquad::guard_ring -name well -kind nwell -box {12 0 14 1} -net VDD -rails bottom]
    check_closed nwell nwell $nwell VDD
}
