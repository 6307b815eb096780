set unit [dict get $capacitors unit]
set count [dict get $capacitors count]

# both halves of the core, then the capacitors placed between them
set list {}
foreach half {P N} {
    set suffix [string tolower $half]
    foreach {name top lower} [list cs1 S1$half VSS cs2 S2$half VSS cs3 S3$half VSS \
            ci1 XA$half L1$half ci3 XB$half L3$half hold OUT$half VSS] {
        lappend list [list $name$suffix [dict get $count $name] $top $lower]
    }
}
lappend list [list ci2 [dict get $count ci2] {YAP YAN}] [list ci4 [dict get $count ci4] {YBP YBN}]

set terminals [diobiquad::capacitor_array -name cap -origin {0 0} -w [dict get $unit w] \
    -l [dict get $unit l] -capacitors $list -rings 1 -dummy_net VSS]

# ports
dict for {net terminal} $terminals {
    diobiquad::label_port $net [dict get $terminal layer] [dict get $terminal box]
}
