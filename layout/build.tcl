# run as: CELL=name magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/build.tcl
# from the folder that receives the .mag files; LAYOUT_SCRIPT names another
# script than layout/<name>.tcl

proc build_cell {cell root script} {
    package require diobiquad
    source [file join $root design sizes.tcl]
    load $cell -silent
    cellname delete (UNNAMED)
    box 0 0 0 0
    source $script
    select top cell
    writeall force
    gds write [file join $root build gds $cell.gds]
}

set root $env(DIOBIQUAD_ROOT)
lappend auto_path [file join $root tcl]
set script [file join $root layout $env(CELL).tcl]
if {[info exists env(LAYOUT_SCRIPT)]} {
    set script $env(LAYOUT_SCRIPT)
}
if {[catch {build_cell $env(CELL) $root $script} message]} {
    puts stderr "[file tail $script]: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
