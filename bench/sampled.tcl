namespace eval sampled {
    variable decided_fraction 0.1
}

proc sampled::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# the data file named on the command line, else the run folder's
proc sampled::data_path {argv name} {
    if {[llength $argv] > 1} {
        sampled::fail "usage: [file tail $::argv0] ?DATA?"
    }
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    sampled::fail "no data file given and SIGNOFF_DIR is not set"
}

proc sampled::data_folder {argv} {
    if {[llength $argv] > 1} {
        sampled::fail "usage: [file tail $::argv0] ?FOLDER?"
    }
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    sampled::fail "no folder given and SIGNOFF_DIR is not set"
}

# columns of an ngspice wrdata file
#
# wrdata writes a scale column before each vector, so a line of n vectors
# has 2n numbers. Returns {time {vector ...}} with one list per vector.
proc sampled::read_wrdata {path vectors} {
    if {![file readable $path]} {
        sampled::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set time {}
    set columns [lrepeat $vectors {}]
    set number 0
    set previous -Inf
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 * $vectors} {
            sampled::fail "$path line $number: [llength $fields] fields, expected [expr {2 * $vectors}]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                sampled::fail "$path line $number: \"$field\" is not a number"
            }
        }
        set t [lindex $fields 0]
        if {$t < $previous} {
            sampled::fail "$path line $number: time goes back"
        }
        set previous $t
        lappend time $t
        for {set i 0} {$i < $vectors} {incr i} {
            lset columns $i end+1 [lindex $fields [expr {2 * $i + 1}]]
        }
    }
    if {[llength $time] < 2} {
        sampled::fail "$path: no data"
    }
    return [list $time $columns]
}

# values at given times, by linear interpolation; every time must lie
# inside the data
proc sampled::sample {time values times} {
    set count [llength $time]
    set first [lindex $time 0]
    set last [lindex $time end]
    set result {}
    set i 0
    foreach t $times {
        if {$t < $first || $t > $last} {
            sampled::fail "sample at $t s lies outside the data ($first to $last s)"
        }
        while {$i < $count - 2 && [lindex $time [expr {$i + 1}]] < $t} {
            incr i
        }
        while {$i > 0 && [lindex $time $i] > $t} {
            incr i -1
        }
        set t0 [lindex $time $i]
        set t1 [lindex $time [expr {$i + 1}]]
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# least-squares fit y = a u + c; returns {a c}
proc sampled::fit {u y} {
    set n [llength $u]
    set su 0.0; set sy 0.0; set suu 0.0; set suy 0.0
    foreach a $u b $y {
        set su [expr {$su + $a}]
        set sy [expr {$sy + $b}]
        set suu [expr {$suu + $a * $a}]
        set suy [expr {$suy + $a * $b}]
    }
    set det [expr {$n * $suu - $su * $su}]
    if {$det == 0} {
        sampled::fail "fit: the input does not vary"
    }
    set a [expr {($n * $suy - $su * $sy) / $det}]
    set c [expr {($sy - $a * $su) / $n}]
    return [list $a $c]
}

# amplitude of DFT bin k of a real sequence (peak value of that tone)
proc sampled::amplitude {values k} {
    set n [llength $values]
    set re 0.0
    set im 0.0
    set step [expr {2.0 * acos(-1) * $k / $n}]
    set j 0
    foreach v $values {
        set re [expr {$re + $v * cos($step * $j)}]
        set im [expr {$im - $v * sin($step * $j)}]
        incr j
    }
    return [expr {2.0 * hypot($re, $im) / $n}]
}

# harmonic distortion of a sequence holding a whole number of periods:
# harmonics 2 to 9 of bin k against the fundamental of reference
proc sampled::thd_db {values k {reference {}}} {
    if {$reference eq ""} {
        set reference $values
    }
    set n [llength $values]
    if {9 * $k >= $n / 2} {
        sampled::fail "thd: $n samples are too few for nine harmonics of bin $k"
    }
    set fundamental [sampled::amplitude $reference $k]
    if {$fundamental <= 0} {
        sampled::fail "thd: no fundamental in bin $k"
    }
    set power 0.0
    for {set h 2} {$h <= 9} {incr h} {
        set power [expr {$power + [sampled::amplitude $values [expr {$h * $k}]] ** 2}]
    }
    if {$power == 0} {
        return -300.0
    }
    return [expr {10.0 * log10($power) - 20.0 * log10($fundamental)}]
}

# times at which values cross level in one direction (rising or falling),
# by linear interpolation between the points either side
proc sampled::crossings {time values level slope} {
    if {$slope ni {rising falling}} {
        error "slope must be rising or falling, not \"$slope\""
    }
    set result {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$slope eq "rising"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            lappend result [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# magnitude of the discrete-time Fourier transform of a sequence taken
# once per period, at any frequency
proc sampled::dtft_magnitude {values period frequency} {
    set step [expr {2.0 * acos(-1) * $frequency * $period}]
    set re 0.0
    set im 0.0
    set n 0
    foreach v $values {
        set re [expr {$re + $v * cos($step * $n)}]
        set im [expr {$im - $v * sin($step * $n)}]
        incr n
    }
    return [expr {hypot($re, $im)}]
}

# rising edges of a clock signal at half its swing and their mean period;
# fails unless every edge lies within tolerance of a period of the next
proc sampled::periodic_edges {path time values name tolerance} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= $low} {
        sampled::fail "$path: $name never switches"
    }
    set edges [sampled::crossings $time $values [expr {($low + $high) / 2.0}] rising]
    if {[llength $edges] < 2} {
        sampled::fail "$path: $name rises [llength $edges] times, at least 2 needed"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        if {abs($later - $earlier - $period) > $tolerance * $period} {
            sampled::fail [format "%s: %s rises at %.9g s and %.9g s, not one period (%.9g s) apart" \
                $path $name $earlier $later $period]
        }
    }
    return [list $edges $period]
}

# 1 above the high band of a supply level, 0 below the low band; a value
# between the bands fails
proc sampled::logic_level {path what value vdd when} {
    variable decided_fraction
    if {$value > (1 - $decided_fraction) * $vdd} {
        return 1
    }
    if {$value < $decided_fraction * $vdd} {
        return 0
    }
    sampled::fail [format "%s: %s is at %.3g V %s, neither high nor low" $path $what $value $when]
}

proc sampled::read_text {path} {
    if {[catch {open $path r} channel]} {
        sampled::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc sampled::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice on FOLDER/NAME.sp into FOLDER/NAME.log; an error line in the log
# fails like a crash, as does a line matching the caller's own pattern
proc sampled::simulate {folder name {also {}}} {
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b [file join $folder $name.sp] </dev/null >$log 2>@1} message]} {
        sampled::fail "ngspice failed on $name.sp: $message"
    }
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^Undefined parameter|is not a valid}
    if {$also ne ""} {
        append pattern |$also
    }
    foreach line [split [sampled::read_text $log] \n] {
        if {[regexp $pattern $line]} {
            sampled::fail "ngspice on $name.sp: [string trim $line]"
        }
    }
    return $log
}
