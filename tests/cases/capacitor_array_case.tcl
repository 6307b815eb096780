source [file join $root tests cases capacitor_array_cases.tcl]
set case [dict get $array_cases $cell]

set terminals [diobiquad::capacitor_array -name cap -origin {0 0} -w [dict get $array_unit w] \
    -l [dict get $array_unit l] -capacitors [dict get $case capacitors] \
    -rings [dict get $case rings] -dummy_net VSS]

# ports
dict for {net terminal} $terminals {
    diobiquad::label_port $net [dict get $terminal layer] [dict get $terminal box]
}
