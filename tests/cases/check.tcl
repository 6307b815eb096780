set failed 0

proc check {name condition} {
    global failed
    if {$condition} {
        puts "PASS $name"
    } else {
        puts "FAIL $name"
        set failed 1
    }
}

# exit status, name = value figures and output of a measurement script
proc run_script {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# a case file in the test's work folder
proc write {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a figure within tolerance of value, from a run that succeeded
proc near {result name value tolerance} {
    lassign $result status figures
    if {$status != 0 || ![dict exists $figures $name]} {
        return 0
    }
    set figure [dict get $figures $name]
    return [expr {[string is double -strict $figure] && abs($figure - $value) <= $tolerance}]
}

# a run that failed with a message and printed no figure
proc refused {result} {
    lassign $result status figures output
    return [expr {$status != 0 && [dict size $figures] == 0 && [string trim $output] ne ""}]
}
