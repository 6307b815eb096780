set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl diobiquad diobiquad.tcl]
source [file join $root tcl diobiquad capacitor_array.tcl]
source [file join [file dirname [info script]] check.tcl]

# faults of one placement: sites on the inner grid {i j} from the centre,
# table of the whole array with its rings as site_table writes it
proc placement_faults {groups columns rows rings sites table} {
    set faults {}
    set ci [expr {($columns - 1) / 2}]
    set cj [expr {($rows - 1) / 2}]
    set names [lmap group $groups {lindex $group 0}]
    dict for {name list} $sites {
        if {$name ni $names} {lappend faults "$name is not a capacitor"}
    }

    # every site on the grid and held once
    set held [dict create]
    foreach group $groups {
        lassign $group name count
        if {![dict exists $sites $name]} {
            lappend faults "$name has no sites"
            continue
        }
        set list [dict get $sites $name]
        if {[llength $list] != $count} {
            lappend faults "$name holds [llength $list] sites, asked $count"
        }
        foreach site $list {
            lassign $site i j
            if {![string is integer -strict $i] || ![string is integer -strict $j]
                    || abs($i) > $ci || abs($j) > $cj} {
                lappend faults "$name holds $site, off the $columns by $rows grid"
            } elseif {[dict exists $held $site]} {
                lappend faults "$site is held by [dict get $held $site] and $name"
            } else {
                dict set held $site $name
            }
        }
    }

    # the drawn table: counts, dummy rings and centroids
    set all_columns [expr {$columns + 2 * $rings}]
    set all_rows [expr {$rows + 2 * $rings}]
    if {[dict size $table] != $all_columns * $all_rows} {
        lappend faults "table holds [dict size $table] sites, the array $all_columns by $all_rows"
    }
    set sums [dict create]
    dict for {site entry} $table {
        lassign $site c r
        set name [lindex $entry 0]
        set ring [expr {$c < $rings || $r < $rings || $c >= $columns + $rings || $r >= $rows + $rings}]
        if {$ring && $name ne "dummy"} {
            lappend faults "$name on the dummy ring at $site"
        }
        if {$name eq "dummy"} continue
        if {[dict exists $sums $name]} {
            lassign [dict get $sums $name] n sx sy
        } else {
            lassign {0 0 0} n sx sy
        }
        dict set sums $name [list [incr n] [expr {$sx + $c}] [expr {$sy + $r}]]
    }
    foreach group $groups {
        lassign $group name count - - partner
        if {![dict exists $sums $name]} {
            lappend faults "$name is not in the table"
            continue
        }
        lassign [dict get $sums $name] n sx sy
        if {$n != $count} {
            lappend faults "$name has $n units in the table, asked $count"
            continue
        }
        set dx [expr {double($sx) / $n - $ci - $rings}]
        set dy [expr {double($sy) / $n - $cj - $rings}]
        # the one-unit halves of a differential capacitor sit one site
        # either side of the centre
        if {$count == 1 && $partner ne ""} {
            set off [expr {abs(hypot($dx, $dy) - 1.0) > 1e-9}]
            if {[dict exists $sums $partner]} {
                lassign [dict get $sums $partner] pn px py
                set mx [expr {($dx + double($px) / $pn - $ci - $rings) / 2}]
                set my [expr {($dy + double($py) / $pn - $cj - $rings) / 2}]
                if {abs($mx) > 1e-9 || abs($my) > 1e-9} {set off 1}
            }
        } else {
            set off [expr {abs($dx) > 1e-9 || abs($dy) > 1e-9}]
        }
        if {$off} {
            lappend faults "$name centroid at [format {%.3f %.3f} $dx $dy] from the centre"
        }
    }
    return $faults
}

proc arrange_faults {list rings} {
    set groups [diobiquad::mim::groups test $list]
    set nets {}
    foreach group $groups {
        lassign $group - - top lower
        lappend nets $top $lower
    }
    set arranged [diobiquad::mim::arrange $groups [llength [lsort -unique [concat $nets VSS]]] $rings]
    if {$arranged eq ""} {
        return [list "no grid places $list"]
    }
    lassign $arranged columns rows sites
    set table [diobiquad::mim::site_table $groups $sites $columns $rows $rings VSS]
    return [placement_faults $groups $columns $rows $rings $sites $table]
}

# a capacitor list of the sweep; at most one single unit that is not a
# differential half, which the generator requires
proc sweep_list {entries} {
    set list {}
    set index 0
    foreach {count differential} $entries {
        incr index
        if {$differential} {
            lappend list [list d$index $count [list P$index N$index]]
        } else {
            lappend list [list c$index $count T$index [expr {$index % 2 ? "VSS" : "L$index"}]]
        }
    }
    return $list
}

set lists {}
set ring_list {}

# one capacitor of every count, plain and differential
for {set count 1} {$count <= 25} {incr count} {
    lappend lists [sweep_list [list $count 0]]
    if {$count % 2 == 0} {lappend lists [sweep_list [list $count 1]]}
}
# an odd count beside every other count, in both orders
for {set odd 1} {$odd <= 25} {incr odd 2} {
    for {set count 1} {$count <= 25} {incr count} {
        if {$odd == 1 && $count == 1} continue
        lappend lists [sweep_list [list $odd 0 $count 0]] [sweep_list [list $count 0 $odd 0]]
    }
}
# one to four capacitors drawn at random, a third of them differential
expr {srand(17)}
for {set k 0} {$k < 600} {incr k} {
    set entries {}
    set singles 0
    set size [expr {1 + int(4 * rand())}]
    while {[llength $entries] < 2 * $size} {
        if {rand() < 1.0 / 3} {
            lappend entries [expr {2 * (1 + int(12 * rand()))}] 1
        } else {
            set count [expr {1 + int(25 * rand())}]
            if {$count == 1 && [incr singles] > 1} continue
            lappend entries $count 0
        }
    }
    lappend lists [sweep_list $entries]
}

set placed 0
set faults {}
set index 0
foreach list $lists {
    set rings [expr {$index % 3}]
    incr index
    set found [arrange_faults $list $rings]
    if {$found eq ""} {
        incr placed
    } else {
        lappend faults [list $list $rings $found]
    }
}
puts "sweep: [llength $lists] capacitor lists, $placed placed without a fault"
foreach fault [lrange $faults 0 4] {
    lassign $fault list rings found
    puts "  rings $rings $list: [lrange $found 0 2]"
}
check sweep_no_fault [expr {[llength $faults] == 0 && [llength $lists] > 1000}]
foreach {name pattern} {
    sweep_no_shared_site {is held by}
    sweep_exact_counts   {holds * sites, asked}
    sweep_centroids      {centroid at}
    sweep_dummy_rings    {on the dummy ring}
    sweep_every_list_placed {no grid places}
} {
    set hits [llength [lsearch -all -glob [join [lmap fault $faults {lindex $fault 2}]] *$pattern*]]
    check $name [expr {$hits == 0}]
}

# the failing case of the repair, in both orders
check shared_site_case [expr {[arrange_faults {{c1 3 T1 VSS} {c2 8 T2 VSS}} 1] eq ""}]
check shared_site_case_swapped [expr {[arrange_faults {{c2 8 T2 VSS} {c1 3 T1 VSS}} 1] eq ""}]

# a grid that cannot hold the set gives no placement: one triad and its
# three unpaired mirrors leave four pairs on five by three, short of five
set groups [diobiquad::mim::groups test {{c1 3 T1 VSS} {c2 10 T2 VSS}}]
check short_grid_refused [expr {[diobiquad::mim::place $groups 5 3] eq ""}]
lassign [diobiquad::mim::arrange $groups 3 1] columns rows sites
check short_grid_widened [expr {$columns * $rows > 15
    && [placement_faults $groups $columns $rows 1 $sites \
        [diobiquad::mim::site_table $groups $sites $columns $rows 1 VSS]] eq ""}]

# the checker flags placements with each fault, with the groups in both
# orders; the first is what the placement gave before the repair
set groups [diobiquad::mim::groups test {{c1 3 T1 VSS} {c2 8 T2 VSS}}]
set bad_sites {
    shared_site {c1 {{-2 0} {1 1} {1 -1}} c2 {{1 0} {-1 0} {0 1} {0 -1} {-1 1} {1 -1} {2 0} {-2 0}}}
    short_count {c1 {{-2 0} {1 1} {1 -1}} c2 {{1 0} {-1 0} {0 1} {0 -1} {2 1} {-2 -1}}}
    off_centre  {c1 {{-2 0} {1 1} {1 -1}} c2 {{1 0} {-1 0} {0 1} {0 -1} {2 1} {-2 -1} {2 -1} {2 0}}}
    off_grid    {c1 {{-2 0} {1 1} {1 -1}} c2 {{1 0} {-1 0} {0 1} {0 -1} {2 1} {-2 -1} {3 -1} {-3 1}}}
    missing     {c1 {{-2 0} {1 1} {1 -1}}}
    unknown     {c1 {{-2 0} {1 1} {1 -1}} c2 {{1 0} {-1 0} {0 1} {0 -1} {2 1} {-2 -1} {2 -1} {-2 1}} c3 {}}
    garbled     {c1 {{-2 0} {1 1} {1 -1}} c2 {{1 0} {-1 0} {0 1} {0 -1} {2 1} {-2 -1} {2 -1} {-2 x}}}
}
foreach {name sites} $bad_sites {
    set caught 1
    foreach order [list $groups [lreverse $groups]] {
        if {[catch {diobiquad::mim::site_table $order $sites 5 3 1 VSS} table]} {
            set table {}
        }
        if {[placement_faults $order 5 3 1 $sites $table] eq ""} {set caught 0}
    }
    check checker_flags_$name $caught
}
set good {c1 {{-2 0} {1 1} {1 -1}} c2 {{1 0} {-1 0} {0 1} {0 -1} {2 1} {-2 -1} {2 -1} {-2 1}}}
set table [diobiquad::mim::site_table $groups $good 5 3 1 VSS]
check checker_passes_good [expr {[placement_faults $groups 5 3 1 $good $table] eq ""}]
dict set table {0 0} {c1 T1 VSS}
check checker_flags_ring_unit [expr {[placement_faults $groups 5 3 1 $good $table] ne ""}]

# the halves of a two-unit differential capacitor one site either side
set groups [diobiquad::mim::groups test {{d 2 {P N}}}]
set sites {dp {{-1 0}} dn {{1 0}}}
check checker_passes_halves [expr {[placement_faults $groups 3 1 0 $sites \
    [diobiquad::mim::site_table $groups $sites 3 1 0 VSS]] eq ""}]
set sites {dp {{-1 0}} dn {{0 0}}}
check checker_flags_halves_off [expr {[placement_faults $groups 3 1 0 $sites \
    [diobiquad::mim::site_table $groups $sites 3 1 0 VSS]] ne ""}]

# a flat list in place of a list of lists is refused, quoted whole
foreach {name list} {
    flat_entry      {c1 3 T1 VSS}
    flat_list       {c1 3 T1 VSS c2 8 T2 VSS}
    flat_differential {ci2 12 {YAP YAN}}
} {
    set refused [catch {diobiquad::mim::groups test $list} message]
    check refuses_$name [expr {$refused && [string first "\"$list\"" $message] >= 0
        && [string first "expected: a list of lists" $message] >= 0}]
}
check refuses_two_single_units [catch {diobiquad::mim::groups test {{a 1 A VSS} {b 1 B VSS}}}]

exit $failed
