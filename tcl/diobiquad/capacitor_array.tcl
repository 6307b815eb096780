namespace eval diobiquad::mim {
    variable shapes {}

    # capm to unrelated metal3 (capm.11 in Magic's rules), plus a margin
    variable capm_clear 1.34
    variable margin 0.06

    # via3 as Magic draws it (cut and surround), wire width and pitch
    variable via 0.32
    variable wire 0.44
    variable space 0.3
    variable pitch 0.74

    # metal3 between neighbouring plates and beside a wide plate (met3.3d)
    variable plate_space 0.4
}

proc diobiquad::mim::rect {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# via3 centred on x y with its metal3 and metal4 landing
proc diobiquad::mim::via3 {x y} {
    variable via
    variable wire
    set a [expr {$wire / 2.0}]
    set b [expr {$via / 2.0}]
    rect metal3 [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    rect metal4 [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    rect via3 [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $b}] [expr {$y + $b}]
}

proc diobiquad::mim::up {value} {
    variable margin
    return [diobiquad::snap [expr {ceil(($value + $margin) / 0.01 - 1e-6) * 0.01}]]
}

# Check the capacitor list and return its groups, each {name count top
# lower partner}. A differential capacitor becomes two groups named
# <name>p and <name>n that name each other as partner.
proc diobiquad::mim::groups {caller capacitors} {
    set accepted "accepted: a list of {name count top lower} or {name count {first second}}"
    set name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}
    if {[catch {llength $capacitors} size] || $size == 0} {
        error "$caller: parameter -capacitors is \"$capacitors\", $accepted"
    }

    # a flat list: every element one word, or one entry without its braces
    set words [lmap entry $capacitors {expr {![catch {llength $entry} length] && $length == 1}}]
    if {[lsearch -exact $words 0] < 0 || ($size >= 3 && $size <= 4 && [lindex $words 0]
            && [string is integer -strict [lindex $capacitors 1]])} {
        error "$caller: parameter -capacitors is \"$capacitors\", a flat list, expected: a list of lists, each {name count top lower} or {name count {first second}}, such as {{c1 3 T1 VSS} {c2 8 {P N}}}"
    }
    set groups {}
    set names {}
    foreach entry $capacitors {
        if {[catch {llength $entry} length] || $length < 3 || $length > 4} {
            error "$caller: parameter -capacitors holds \"$entry\", $accepted"
        }
        lassign $entry name count first second
        if {![regexp $name_pattern $name]} {
            error "$caller: parameter -capacitors holds the name \"$name\", accepted: a name of letters, digits and underscores"
        }
        if {![string is integer -strict $count] || $count < 1 || $count > 400} {
            error "$caller: parameter -capacitors gives $name \"$count\" units, accepted range 1 to 400"
        }
        if {$length == 3} {
            if {[catch {llength $first} nets] || $nets != 2} {
                error "$caller: parameter -capacitors holds \"$entry\", $accepted"
            }
            if {$count % 2 != 0} {
                error "$caller: parameter -capacitors gives the differential $name $count units, accepted: an even count"
            }
            lassign $first top lower
            set half [expr {$count / 2}]
            set members [list [list ${name}p $half $top $lower ${name}n] \
                [list ${name}n $half $lower $top ${name}p]]
        } else {
            set top $first
            set lower $second
            set members [list [list $name $count $top $lower {}]]
        }
        foreach net [list $top $lower] {
            if {![regexp $name_pattern $net]} {
                error "$caller: parameter -capacitors gives $name the net \"$net\", accepted: a name of letters, digits and underscores"
            }
        }
        if {$top eq $lower} {
            error "$caller: parameter -capacitors gives $name the same net $top on both plates, accepted: two nets"
        }
        foreach key [lsort -unique [concat [list $name] [lmap member $members {lindex $member 0}]]] {
            if {[lsearch -exact $names $key] >= 0} {
                error "$caller: parameter -capacitors repeats the name $key, accepted: names used once"
            }
            lappend names $key
        }
        lappend groups {*}$members
    }
    set single 0
    foreach group $groups {
        lassign $group - count - - partner
        if {$count == 1 && $partner eq ""} {incr single}
    }
    if {$single > 1} {
        error "$caller: parameter -capacitors holds $single capacitors of one unit, accepted: at most one, which takes the centre site"
    }
    return $groups
}

# Place the groups point symmetric on an odd by odd grid of sites {i j},
# counted from the centre site. Returns a dict of group name to sites, or
# an empty string if the grid cannot hold every group with its own count.
proc diobiquad::mim::place {groups columns rows} {
    set ci [expr {($columns - 1) / 2}]
    set cj [expr {($rows - 1) / 2}]
    set free [dict create]
    for {set i -$ci} {$i <= $ci} {incr i} {
        for {set j -$cj} {$j <= $cj} {incr j} {
            dict set free [list $i $j] 1
        }
    }
    set sites [dict create]
    foreach group $groups {
        dict set sites [lindex $group 0] {}
    }

    # single units: one on the centre site, the halves of a differential
    # capacitor on the two sites beside it
    foreach group $groups {
        lassign $group name count - - partner
        if {$count % 2 == 0 || $count > 1} continue
        if {$partner ne ""} {
            if {[llength [dict get $sites $name]] > 0} continue
            set pair [diobiquad::mim::nearest_pair free]
            if {$pair eq ""} {return ""}
            dict lappend sites $name [lindex $pair 0]
            dict lappend sites $partner [lindex $pair 1]
        } else {
            if {![dict exists $free {0 0}]} {return ""}
            dict unset free {0 0}
            dict lappend sites $name {0 0}
        }
    }

    # other odd counts: three sites whose centroid is the centre
    set triads {}
    for {set a 1} {2 * $a <= $ci} {incr a} {
        for {set b 1} {$b <= $cj} {incr b} {
            lappend triads [list [list [expr {-2 * $a}] 0] [list $a $b] [list $a [expr {-$b}]]]
            lappend triads [list [list [expr {2 * $a}] 0] [list [expr {-$a}] $b] [list [expr {-$a}] [expr {-$b}]]]
        }
    }
    for {set b 1} {2 * $b <= $cj} {incr b} {
        for {set a 1} {$a <= $ci} {incr a} {
            lappend triads [list [list 0 [expr {-2 * $b}]] [list $a $b] [list [expr {-$a}] $b]]
            lappend triads [list [list 0 [expr {2 * $b}]] [list $a [expr {-$b}]] [list [expr {-$a}] [expr {-$b}]]]
        }
    }
    set triads [lsort -real -index 0 [lmap triad $triads {
        set spread 0
        foreach site $triad {
            lassign $site i j
            set spread [expr {$spread + $i * $i + $j * $j}]
        }
        list $spread $triad
    }]]
    # A triad leaves the mirrors of its sites without a partner. The mirror
    # image of a triad already placed takes those sites back, so it is
    # preferred to a new triad.
    foreach group $groups {
        lassign $group name count
        if {$count % 2 == 0 || $count == 1} continue
        set best ""
        foreach entry $triads {
            lassign $entry spread triad
            set taken 0
            set orphans 0
            foreach site $triad {
                lassign $site i j
                if {![dict exists $free $site]} {incr taken}
                if {[dict exists $free [list [expr {-$i}] [expr {-$j}]]]} {incr orphans}
            }
            if {$taken > 0} continue
            if {$best eq "" || $orphans < $best_orphans} {
                set best $triad
                set best_orphans $orphans
            }
            if {$orphans == 0} break
        }
        if {$best eq ""} {return ""}
        foreach site $best {
            dict unset free $site
            dict lappend sites $name $site
        }
    }

    # the rest in mirror pairs of two free sites, shared out ring by ring
    # in proportion to each group's count
    set needed [dict create]
    foreach group $groups {
        lassign $group name count
        dict set needed $name [expr {($count - [llength [dict get $sites $name]]) / 2}]
    }
    set pairs {}
    dict for {site -} $free {
        lassign $site i j
        if {($j > 0 || ($j == 0 && $i > 0)) && [dict exists $free [list [expr {-$i}] [expr {-$j}]]]} {
            lappend pairs [list [expr {$i * $i + $j * $j}] [expr {atan2($j, $i)}] $site]
        }
    }
    set pairs [lsort -real -index 0 [lsort -real -index 1 $pairs]]
    set placed [dict create]
    foreach entry $pairs {
        set best ""
        foreach group $groups {
            set name [lindex $group 0]
            set total [dict get $needed $name]
            set done [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
            if {$done >= $total} continue
            set share [expr {double($done) / $total}]
            if {$best eq "" || $share < $best_share} {
                set best $name
                set best_share $share
            }
        }
        if {$best eq ""} break
        lassign [lindex $entry 2] i j
        dict incr placed $best
        dict lappend sites $best [list $i $j] [list [expr {-$i}] [expr {-$j}]]
        dict unset free [list $i $j]
        dict unset free [list [expr {-$i}] [expr {-$j}]]
    }

    # every group holds its own count on sites of its own, or nothing is placed
    set held [dict create]
    foreach group $groups {
        lassign $group name count
        set list [dict get $sites $name]
        if {[llength $list] != $count} {return ""}
        foreach site $list {
            if {[dict exists $held $site]} {return ""}
            dict set held $site $name
        }
    }
    return $sites
}

# Choose the grid: odd by odd, the smallest estimated area that places
# every group, widened where the odd counts find no free sites. Returns
# {columns rows sites}, or an empty string.
proc diobiquad::mim::arrange {groups net_count rings} {
    variable pitch
    set units 0
    foreach group $groups {incr units [lindex $group 1]}
    set options {}
    for {set rows 1} {$rows <= $units} {incr rows 2} {
        set columns [expr {int(ceil(double($units) / $rows))}]
        if {$columns % 2 == 0} {incr columns}
        if {$columns < $rows} break
        foreach {r c} [list $rows $columns $columns $rows] {
            set total [expr {$r + 2 * $rings}]
            set channels [expr {($total + 1) / 2}]
            set height [expr {$total * 7.9 + $channels * (3.5 + $pitch * min($net_count, 2 * ($c + 2 * $rings)))}]
            set width [expr {($c + 2 * $rings) * 9.4 + $pitch * $net_count}]
            set aspect [expr {max($height / $width, $width / $height)}]
            lappend options [list [expr {$height * $width}] $c $r $aspect]
        }
    }
    # Outlines longer than twice their width are tried last, since they
    # save little area and are awkward to place.
    set options [concat [lsort -real -index 0 [lmap option $options {if {[lindex $option 3] <= 2} {set option} else continue}]] \
        [lsort -real -index 0 [lmap option $options {if {[lindex $option 3] > 2} {set option} else continue}]]]
    foreach option $options {
        lassign $option - columns rows
        for {set extra 0} {$extra < 3} {incr extra} {
            set wide [expr {$columns + 2 * $extra}]
            set sites [diobiquad::mim::place $groups $wide $rows]
            if {$sites ne ""} {
                return [list $wide $rows $sites]
            }
        }
    }

    # Each odd count can cost three more sites than its units, so a square
    # grid of four times the units always holds the set.
    for {set side 3} {($side - 2) * ($side - 2) <= 4 * $units + 1} {incr side 2} {
        set sites [diobiquad::mim::place $groups $side $side]
        if {$sites ne ""} {
            return [list $side $side $sites]
        }
    }
    return ""
}

# The site table of the whole array: column and row of every site, counted
# from the lower left with the dummy rings, to {group top lower}.
proc diobiquad::mim::site_table {groups sites columns rows rings dummy_net} {
    set ci [expr {($columns - 1) / 2 + $rings}]
    set cj [expr {($rows - 1) / 2 + $rings}]
    set table [dict create]
    for {set c 0} {$c < $columns + 2 * $rings} {incr c} {
        for {set r 0} {$r < $rows + 2 * $rings} {incr r} {
            dict set table [list $c $r] [list dummy $dummy_net $dummy_net]
        }
    }
    foreach group $groups {
        lassign $group name - top lower
        foreach site [dict get $sites $name] {
            lassign $site i j
            dict set table [list [expr {$i + $ci}] [expr {$j + $cj}]] [list $name $top $lower]
        }
    }
    return $table
}

proc diobiquad::mim::nearest_pair {free_name} {
    upvar 1 $free_name free
    set best ""
    dict for {site -} $free {
        lassign $site i j
        if {$i == 0 && $j == 0} continue
        set mirror [list [expr {-$i}] [expr {-$j}]]
        if {![dict exists $free $mirror]} continue
        set distance [expr {$i * $i + $j * $j}]
        if {$best eq "" || $distance < $best_distance} {
            set best [list $site $mirror]
            set best_distance $distance
        }
    }
    if {$best ne ""} {
        dict unset free [lindex $best 0]
        dict unset free [lindex $best 1]
    }
    return $best
}

# Generate the unit with the kit's device generator to the right of
# everything in the cell, measure it there and remove the instance. Returns
# the cell and the boxes of its plate, capm, top plate metal4 and lower
# plate via3, all relative to the cell origin.
proc diobiquad::mim::unit_cell {w l instance} {
    select top cell
    set spare [diobiquad::snap [expr {max([lindex [diobiquad::box_um] 2], 0) + 80}]]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l nx 1 ny 1
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    diobiquad::set_box [list $spare 0 $spare 0]
    getcell $cell child 0 0 parent ${spare}um 0
    identify $instance
    select cell $instance
    expand
    set unit [dict create cell $cell]
    set scale [expr {[cif scale out] * 1.0}]
    foreach {key layer} {plate metal3 capm mimcap top mimcc lower via3} {
        select clear
        diobiquad::set_box [list [expr {$spare - 50}] -50 [expr {$spare + 50}] 50]
        select area $layer
        lassign [lmap v [select bbox] {expr {$v * $scale}}] x1 y1 x2 y2
        dict set unit $key [lmap v [list [expr {$x1 - $spare}] $y1 [expr {$x2 - $spare}] $y2] {diobiquad::snap $v}]
    }
    select clear
    select cell $instance
    delete
    select clear
    return $unit
}

proc diobiquad::capacitor_array {args} {
    set caller diobiquad::capacitor_array
    set spec {
        {name       text  {}   {}}
        {origin     point {0 0} {}}
        {w          real  {}   {2 30}}
        {l          real  {}   {2 30}}
        {capacitors list  {}   {}}
        {rings      int   1    {0 2}}
        {dummy_net  text  VSS  {}}
    }
    set p [diobiquad::options $caller $spec $args]
    dict with p {}
    set groups [diobiquad::mim::groups $caller $capacitors]
    if {[instance list exists ${name}_unit] ne "" || [instance list exists ${name}_1] ne ""} {
        error "$caller: parameter -name is \"$name\", but the edit cell already holds an instance ${name}_1"
    }

    namespace upvar ::diobiquad::mim shapes shapes capm_clear capm_clear \
        wire wire space space pitch pitch plate_space plate_space via via
    set shapes {}

    # nets: top plates only on the left, every other net on the right
    set nets {}
    set lower_nets [list $dummy_net]
    foreach group $groups {
        lassign $group - - top lower
        foreach net [list $top $lower] {
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
        lappend lower_nets $lower
    }
    if {[lsearch -exact $nets $dummy_net] < 0} {lappend nets $dummy_net}
    set left_nets {}
    set right_nets {}
    foreach net $nets {
        if {[lsearch -exact $lower_nets $net] < 0} {lappend left_nets $net} else {lappend right_nets $net}
    }

    set arranged [diobiquad::mim::arrange $groups [llength $nets] $rings]
    if {$arranged eq ""} {
        error "$caller: parameter -capacitors cannot be placed with every centroid on the centre"
    }
    lassign $arranged columns rows sites
    set table [diobiquad::mim::site_table $groups $sites $columns $rows $rings $dummy_net]
    set all_columns [expr {$columns + 2 * $rings}]
    set all_rows [expr {$rows + 2 * $rings}]

    # unit cell and its geometry relative to the plate's lower left corner
    set unit [diobiquad::mim::unit_cell $w $l ${name}_unit]
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit capm] cx1 cy1 cx2 cy2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    set plate_w [expr {$px2 - $px1}]
    set plate_h [expr {$py2 - $py1}]
    set top_x1 [expr {$tx1 - 0.005 - $px1}]
    set top_y1 [expr {$ty1 - 0.005 - $py1}]
    set top_y2 [expr {$ty2 + 0.005 - $py1}]
    set keep_side [diobiquad::mim::up [expr {max($capm_clear - ($cx1 - $px1), $capm_clear - ($px2 - $cx2), $plate_space)}]]
    set keep_row [diobiquad::mim::up [expr {max($capm_clear - ($cy1 - $py1), $capm_clear - ($py2 - $cy2), $plate_space)}]]
    set keep_left [diobiquad::mim::up [expr {max($capm_clear - ($cx1 - $px1), $plate_space)}]]
    set keep_right [diobiquad::mim::up [expr {max($capm_clear - ($px2 - $cx2), $plate_space)}]]
    set column_pitch [expr {$plate_w + $keep_side}]

    # stub columns within a site: top plate on metal4 then metal3 for the
    # row below a channel (a) and above it (c), lower plate on metal3 (b, d)
    set half [expr {$wire / 2.0}]
    set stub_a [expr {$top_x1 + $half}]
    set stub_c [expr {$stub_a + $pitch}]
    set stub_b [expr {$plate_w - $half}]
    set stub_d [expr {$stub_b - $pitch}]

    # rows in pairs around a channel, the last row alone if the count is odd
    set y 0.0
    set row_y {}
    set channels {}
    for {set k 0} {2 * $k < $all_rows} {incr k} {
        set members [list [expr {2 * $k}]]
        if {2 * $k + 1 < $all_rows} {lappend members [expr {2 * $k + 1}]}
        set channel_nets {}
        foreach r $members {
            for {set c 0} {$c < $all_columns} {incr c} {
                lassign [dict get $table [list $c $r]] - top lower
                foreach net [list $top $lower] {
                    if {[lsearch -exact $channel_nets $net] < 0} {lappend channel_nets $net}
                }
            }
        }
        set channel_nets [lmap net $nets {if {[lsearch -exact $channel_nets $net] >= 0} {set net} else continue}]
        lappend row_y $y
        set base [expr {$y + $plate_h}]
        set landing_low [expr {$base + $keep_row}]
        set first [expr {$landing_low + $wire + $space}]
        set tracks [dict create]
        set index 0
        foreach net $channel_nets {
            dict set tracks $net [expr {$first + $index * $pitch + $half}]
            incr index
        }
        set landing_high [expr {$first + $index * $pitch}]
        dict set channel tracks $tracks
        dict set channel low [expr {$landing_low + $half}]
        dict set channel high [expr {$landing_high + $half}]
        lappend channels $channel
        if {[llength $members] == 2} {
            set y [expr {$landing_high + $wire + $keep_row}]
            lappend row_y $y
            set y [expr {$y + $plate_h + $keep_row}]
        }
    }

    # units, stubs and their vias on the tracks
    set reach [dict create]
    set index 0
    for {set r 0} {$r < $all_rows} {incr r} {
        set channel [lindex $channels [expr {$r / 2}]]
        set tracks [dict get $channel tracks]
        set bottom [lindex $row_y $r]
        set top_edge [expr {$bottom + $plate_h}]
        for {set c 0} {$c < $all_columns} {incr c} {
            lassign [dict get $table [list $c $r]] group top lower
            set x0 [expr {$c * $column_pitch}]
            lappend shapes [list unit ${name}_[incr index] [expr {$x0 - $px1}] [expr {$bottom - $py1}]]
            set top_y [dict get $tracks $top]
            set lower_y [dict get $tracks $lower]
            if {$r % 2 == 0} {
                set xt [expr {$x0 + $stub_a}]
                set xl [expr {$x0 + $stub_b}]
                set land [dict get $channel low]
                diobiquad::mim::rect metal4 [expr {$xt - $half}] [expr {$bottom + $top_y2 - 0.3}] \
                    [expr {$xt + $half}] [expr {$land + $half}]
                diobiquad::mim::rect metal3 [expr {$xt - $half}] [expr {$land - $half}] \
                    [expr {$xt + $half}] [expr {$top_y + $half}]
                diobiquad::mim::rect metal3 [expr {$xl - $half}] [expr {$top_edge - 0.1}] \
                    [expr {$xl + $half}] [expr {$lower_y + $half}]
            } else {
                set xt [expr {$x0 + $stub_c}]
                set xl [expr {$x0 + $stub_d}]
                set land [dict get $channel high]
                diobiquad::mim::rect metal4 [expr {$xt - $half}] [expr {$land - $half}] \
                    [expr {$xt + $half}] [expr {$bottom + $top_y1 + 0.3}]
                diobiquad::mim::rect metal3 [expr {$xt - $half}] [expr {$top_y - $half}] \
                    [expr {$xt + $half}] [expr {$land + $half}]
                diobiquad::mim::rect metal3 [expr {$xl - $half}] [expr {$lower_y - $half}] \
                    [expr {$xl + $half}] [expr {$bottom + 0.1}]
            }
            diobiquad::mim::via3 $xt $land
            diobiquad::mim::via3 $xt $top_y
            diobiquad::mim::via3 $xl $lower_y
            foreach {net x} [list $top $xt $lower $xl] {
                set key [list [expr {$r / 2}] $net]
                if {[dict exists $reach $key]} {
                    lassign [dict get $reach $key] low high
                    dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
                } else {
                    dict set reach $key [list $x $x]
                }
            }
        }
    }

    # side buses on metal3, top plate nets on the left, the rest on the right
    set array_right [expr {($all_columns - 1) * $column_pitch + $plate_w}]
    set bus_x [dict create]
    set x [expr {-$keep_left - $half}]
    foreach net [lreverse $left_nets] {
        dict set bus_x $net $x
        set x [expr {$x - $pitch}]
    }
    set x [expr {$array_right + $keep_right + $half}]
    foreach net $right_nets {
        dict set bus_x $net $x
        set x [expr {$x + $pitch}]
    }
    set terms [dict create]
    foreach net $nets {
        set xb [dict get $bus_x $net]
        set ys {}
        set k 0
        foreach channel $channels {
            set tracks [dict get $channel tracks]
            if {[dict exists $tracks $net]} {
                set yt [dict get $tracks $net]
                lassign [dict get $reach [list $k $net]] low high
                diobiquad::mim::rect metal4 [expr {min($xb, $low) - $half}] [expr {$yt - $half}] \
                    [expr {max($xb, $high) + $half}] [expr {$yt + $half}]
                diobiquad::mim::via3 $xb $yt
                lappend ys $yt
            }
            incr k
        }
        set box [list [expr {$xb - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
            [expr {$xb + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]]
        diobiquad::mim::rect metal3 {*}$box
        dict set terms $net $box
    }

    # move the lower left corner to the origin and draw
    set x1 {}
    set y1 {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq "unit"} continue
        lappend x1 [lindex $shape 1]
        lappend y1 [lindex $shape 2]
    }
    set dx [expr {[lindex $origin 0] - min([tcl::mathfunc::min {*}$x1], 0)}]
    set dy [expr {[lindex $origin 1] - min([tcl::mathfunc::min {*}$y1], 0)}]
    set cell [dict get $unit cell]
    foreach shape $shapes {
        if {[lindex $shape 0] ne "unit"} continue
        lassign $shape - instance ux uy
        set ux [diobiquad::snap [expr {$ux + $dx}]]
        set uy [diobiquad::snap [expr {$uy + $dy}]]
        box 0 0 0 0
        getcell $cell child 0 0 parent ${ux}um ${uy}um
        identify $instance
    }
    foreach layer {metal3 metal4 via3} {
        foreach shape $shapes {
            lassign $shape kind sx1 sy1 sx2 sy2
            if {$kind ne $layer} continue
            diobiquad::paint_box $layer [list [expr {$sx1 + $dx}] [expr {$sy1 + $dy}] \
                [expr {$sx2 + $dx}] [expr {$sy2 + $dy}]]
        }
    }
    select clear
    set shapes {}

    set result [dict create]
    dict for {net box} $terms {
        lassign $box bx1 by1 bx2 by2
        dict set result $net [diobiquad::terminal $net metal3 \
            [list [expr {$bx1 + $dx}] [expr {$by1 + $dy}] [expr {$bx2 + $dx}] [expr {$by2 + $dy}]]]
    }
    return $result
}

# centroid of every group in site pitches from the centre, for tests
proc diobiquad::mim::centroids {groups columns rows} {
    set sites [diobiquad::mim::place $groups $columns $rows]
    set result [dict create]
    dict for {name list} $sites {
        set sx 0.0
        set sy 0.0
        foreach site $list {
            lassign $site i j
            set sx [expr {$sx + $i}]
            set sy [expr {$sy + $j}]
        }
        set n [llength $list]
        dict set result $name [list $n [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    return $result
}
