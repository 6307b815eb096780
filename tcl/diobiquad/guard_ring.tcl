namespace eval diobiquad::ring {
    # least spacing from the enclosed shapes to the inner tap edge: mv n
    # diffusion to p+ tap (diff/tap.15b), mv p diffusion to n+ tap
    # (diff/tap.3), and for dnwell the p+ ring of the isolated p-well to the
    # n+ ring (diff/tap.20)
    variable spacing {psub 0.37 nwell 0.27 dnwell 0.76}

    # n-well over an mv n+ tap (diff/tap.19), p+ tap to n-well (diff/tap.11)
    variable nwell_over_ntap 0.33
    variable ptap_to_nwell 0.13

    # n-well overlap of the deep n-well inside and outside (nwell.5a, 7),
    # n+ ring outer edge inside the deep n-well, least deep n-well width
    variable dnwell_inside 1.03
    variable dnwell_outside 0.4
    variable ntap_inside 0.11
    variable dnwell_width 3.0

    # contacts stop short of the ring corners
    variable corner 0.3
}

# Shapes of a tap ring on its centre-line rectangle, kind p (mvpsd) or n
# (mvnsd), as a list of {layer x1 y1 x2 y2}. Each side has its own
# contact row and the sides overlap at the corners, so the ring is closed.
proc diobiquad::ring::tap {kind x1 y1 x2 y2 {width 0.29}} {
    variable corner
    set tap [dict get {p mvpsd n mvnsd} $kind]
    set cut [dict get {p mvpsc n mvnsc} $kind]
    set half [expr {$width / 2.0}]
    set shapes {}
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        lappend shapes [list $tap [expr {$a1 - $half}] [expr {$b1 - $half}] [expr {$a2 + $half}] [expr {$b2 + $half}]]
        lappend shapes [list $cut [expr {$a1 + $corner}] [expr {$b1 - 0.085}] [expr {$a2 - $corner}] [expr {$b2 + 0.085}]]
        lappend shapes [list locali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        lappend shapes [list $tap [expr {$a1 - $half}] [expr {$b1 - $half}] [expr {$a2 + $half}] [expr {$b2 + $half}]]
        lappend shapes [list $cut [expr {$a1 - 0.085}] [expr {$b1 + $corner}] [expr {$a2 + 0.085}] [expr {$b2 - $corner}]]
        lappend shapes [list locali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]]
    }
    return $shapes
}

# A metal1 rail on one straight run of a ring's centre line, from a1 to a2
# along it at c across it, tied through mcon that stops inset short of the
# rail ends. The metal1 shape comes first.
proc diobiquad::ring::rail {direction a1 a2 c {inset 0.06}} {
    if {$direction eq "horizontal"} {
        return [list \
            [list metal1 $a1 [expr {$c - 0.15}] $a2 [expr {$c + 0.15}]] \
            [list mcon [expr {$a1 + $inset}] [expr {$c - 0.085}] [expr {$a2 - $inset}] [expr {$c + 0.085}]]]
    }
    return [list \
        [list metal1 [expr {$c - 0.15}] $a1 [expr {$c + 0.15}] $a2] \
        [list mcon [expr {$c - 0.085}] [expr {$a1 + $inset}] [expr {$c + 0.085}] [expr {$a2 - $inset}]]]
}

# Deep n-well isolation on the deep n-well box: the deep n-well and its n+
# ring, the n-well rectangle that covers them and the largest n-well hole
# the rules allow, which is where the isolated p-wells go.
proc diobiquad::ring::isolation {deep {width 0.29}} {
    variable dnwell_inside
    variable dnwell_outside
    variable ntap_inside
    variable nwell_over_ntap
    set inset [expr {$ntap_inside + $width / 2.0}]
    set centre [diobiquad::ring::grow $deep -$inset]
    set shapes [list [list dnwell {*}$deep]]
    lappend shapes {*}[diobiquad::ring::tap n {*}$centre $width]
    set hole_inset [expr {max($dnwell_inside, $ntap_inside + $width + $nwell_over_ntap)}]
    return [dict create shapes $shapes centre $centre \
        nwell [diobiquad::ring::grow $deep $dnwell_outside] \
        hole [diobiquad::ring::grow $deep -$hole_inset]]
}

proc diobiquad::ring::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# paint a list of {layer x1 y1 x2 y2} into the edit cell
proc diobiquad::ring::paint {shapes} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        diobiquad::paint_box $layer [list $x1 $y1 $x2 $y2]
    }
}

proc diobiquad::guard_ring {args} {
    set caller diobiquad::guard_ring
    namespace upvar ::diobiquad::ring spacing rule_spacing nwell_over_ntap nwell_over_ntap \
        ntap_inside ntap_inside dnwell_width dnwell_width

    # The least spacing follows the kind, which is therefore looked up first.
    # An unknown kind is refused by the checks below.
    set least [dict get $rule_spacing psub]
    if {[llength $args] % 2 == 0 && [dict exists $args -kind]
            && [dict exists $rule_spacing [dict get $args -kind]]} {
        set least [dict get $rule_spacing [dict get $args -kind]]
    }
    set spec [list \
        {name    text  {}     {}} \
        {kind    enum  {}     {psub nwell dnwell}} \
        {box     box   {}     {}} \
        [list spacing real $least [list $least 20]] \
        {width   real  0.29   {0.29 2}} \
        {net     text  {}     {}} \
        {rails   sides bottom {bottom top left right}}]
    set values [diobiquad::options $caller $spec $args]
    dict with values {}
    set drawn [property guard_rings]
    if {[lsearch -exact $drawn $name] >= 0} {
        error "$caller: parameter -name is \"$name\", but the edit cell already holds a guard ring $name"
    }

    # tap centre line
    set half [expr {$width / 2.0}]
    set centre [diobiquad::ring::grow $box [expr {$spacing + $half}]]
    set outer [diobiquad::ring::grow $centre $half]
    if {$kind eq "dnwell"} {
        set deep [diobiquad::ring::grow $outer $ntap_inside]
        set deep_width [expr {min([lindex $deep 2] - [lindex $deep 0], [lindex $deep 3] - [lindex $deep 1])}]
        if {$deep_width < $dnwell_width - 1e-6} {
            set side [expr {double([diobiquad::snap [expr {$dnwell_width - $deep_width \
                + min([lindex $box 2] - [lindex $box 0], [lindex $box 3] - [lindex $box 1])}]])}]
            error "$caller: parameter -box is \"$box\", accepted with -kind dnwell: at least $side um a side at this spacing and width, for a deep n-well of $dnwell_width um (dnwell.2)"
        }
    }

    # tap ring and wells
    switch -- $kind {
        psub {
            set shapes [diobiquad::ring::tap p {*}$centre $width]
        }
        nwell {
            set shapes [diobiquad::ring::tap n {*}$centre $width]
            lappend shapes [list nwell {*}[diobiquad::ring::grow $outer $nwell_over_ntap]]
        }
        dnwell {
            set isolation [diobiquad::ring::isolation $deep $width]
            set shapes [dict get $isolation shapes]
            lassign [dict get $isolation nwell] x1 y1 x2 y2
            lassign [dict get $isolation hole] a1 b1 a2 b2
            lappend shapes [list nwell $x1 $y1 $x2 $b1] [list nwell $x1 $b2 $x2 $y2] \
                [list nwell $x1 $b1 $a1 $b2] [list nwell $a2 $b1 $x2 $b2]
        }
    }

    # metal1 rails along the chosen sides, clear of each other at the corners
    lassign $centre x1 y1 x2 y2
    set terminals [dict create]
    foreach side $rails {
        switch -- $side {
            bottom {set rail [diobiquad::ring::rail horizontal [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y1 0.21]}
            top    {set rail [diobiquad::ring::rail horizontal [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y2 0.21]}
            left   {set rail [diobiquad::ring::rail vertical [expr {$y1 - 0.15}] [expr {$y2 + 0.15}] $x1 0.45]}
            right  {set rail [diobiquad::ring::rail vertical [expr {$y1 - 0.15}] [expr {$y2 + 0.15}] $x2 0.45]}
        }
        lappend shapes {*}$rail
        dict set terminals $side [diobiquad::terminal $net metal1 [lrange [lindex $rail 0] 1 4]]
    }
    set tap_layer [expr {$kind eq "psub" ? "mvpsd" : "mvnsd"}]
    dict set terminals tap [diobiquad::terminal $net $tap_layer $outer]

    diobiquad::ring::paint $shapes
    property guard_rings [concat $drawn [list $name]]
    return $terminals
}
