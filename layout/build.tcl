# run as: CELL=name magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/build.tcl
# from the folder that receives the .mag files

proc build_cell {cell root} {
    package require diobiquad
    source [file join $root design sizes.tcl]
    load $cell -silent
    cellname delete (UNNAMED)
    box 0 0 0 0
    source [file join $root layout $cell.tcl]
    select top cell
    writeall force
    gds write [file join $root build gds $cell.gds]
}

set root $env(DIOBIQUAD_ROOT)
lappend auto_path [file join $root tcl]
if {[catch {build_cell $env(CELL) $root} message]} {
    puts stderr "layout/$env(CELL).tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
