set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root bench held_sine.tcl]
set deck [file join $root bench sine.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_held_sine.[pid]]
file mkdir $work

set period 5e-6
set vdd 3.3
set sample_fraction 0.375
set pi [expr {acos(-1)}]

source [file join [file dirname [info script]] check.tcl]

# tone (Hz), window (frame periods) and tone periods in it, as in the script
set tones {1k {1e3 200 1} 10k {10e3 20 1} 30k {30e3 20 3}}
set settle_shift 20

proc hold_db {f} {
    global period pi
    set x [expr {$pi * $f * $period}]
    return [expr {20.0 * log10(abs(sin($x) / $x))}]
}

# level of a pulse with 2 ns edges, rising from a and falling from c
proc pulse {t a c} {
    global vdd
    set b [expr {$a + 2e-9}]
    set d [expr {$c + 2e-9}]
    if {$t <= $a || $t >= $d} {
        return 0.0
    }
    if {$t < $b} {
        return [expr {$vdd * ($t - $a) / ($b - $a)}]
    }
    if {$t <= $c} {
        return $vdd
    }
    return [expr {$vdd * ($d - $t) / ($d - $c)}]
}

# Synthetic wrdata of one tone: held output, input, FRAME and phases 1
# to 4 over whole frame periods, from 0.3 us before the first FRAME rise
# to 0.2 us after the last. Points lie on every clock edge and around
# each sampling instant. The held value of frame n is the input at its
# instant times gain with a phase shift. It is true within 1 ns of the
# instant and wrong 30 ns either side. Frames before the last window
# carry early_db more gain.
proc write_record {folder name args} {
    global period vdd sample_fraction pi tones settle_shift
    lassign [dict get $tones $name] frequency window cycles
    set options [dict merge [list \
        frames [expr {$window + $settle_shift + 5}] gain 0.5 amplitude 0.2 shift -0.7 \
        tone $frequency early_db 0.0 extra 0.0 starts {0.0 0.25 0.5 0.75} width 0.2448 \
        frame_high $vdd swap 0 window_delay 0.0 columns 7 garble -1 offset 10.3e-6] $args]
    dict with options {}
    set extra_tone [expr {($cycles + 1.0) / ($window * $period)}]

    set rows {}
    for {set n 0} {$n < $frames} {incr n} {
        set t0 [expr {$offset + $n * $period}]
        foreach s $starts {
            set a [expr {$t0 + $s * $period - 2e-9}]
            set c [expr {$a + $width * $period}]
            lappend rows [list $a -1] [list [expr {$a + 2e-9}] -1] [list $c -1] [list [expr {$c + 2e-9}] -1]
        }
        lappend rows [list [expr {$t0 - 1e-9}] -1] [list [expr {$t0 + 1e-9}] -1]
        set instant [expr {$t0 + $sample_fraction * $period}]
        set centre [expr {$instant + $window_delay}]
        lappend rows [list [expr {$centre - 30e-9}] -1] [list [expr {$centre - 1e-9}] $n] \
            [list $centre $n] [list [expr {$centre + 1e-9}] $n] [list [expr {$centre + 30e-9}] -1]
    }
    set t0 [expr {$offset + $frames * $period}]
    lappend rows [list [expr {$offset - 0.3e-6}] -1] [list [expr {$t0 - 2e-9}] -1] \
        [list $t0 -1] [list [expr {$t0 + 0.2e-6}] -1]
    set rows [lsort -real -index 0 $rows]

    set path [file join $folder sine_$name.txt]
    set channel [open $path w]
    set line 0
    foreach row $rows {
        lassign $row t n
        set input [expr {$amplitude * (sin(2 * $pi * $tone * $t) + $extra * sin(2 * $pi * $extra_tone * $t))}]
        if {$n < 0} {
            set held -1.0
        } else {
            set instant [expr {$offset + ($n + $sample_fraction) * $period}]
            set g [expr {$n < $frames - $window ? $gain * 10 ** ($early_db / 20.0) : $gain}]
            set held [expr {$g * $amplitude * sin(2 * $pi * $tone * $instant + $shift)}]
        }
        set k [expr {int(floor(($t - $offset) / $period))}]
        set phases {}
        foreach s $starts {
            set level 0.0
            foreach m [list [expr {$k - 1}] $k [expr {$k + 1}]] {
                set a [expr {$offset + ($m + $s) * $period - 2e-9}]
                set level [expr {max($level, [pulse $t $a [expr {$a + $width * $period}]])}]
            }
            lappend phases $level
        }
        set frame 0.0
        foreach m [list [expr {$k - 1}] $k [expr {$k + 1}]] {
            set a [expr {$offset + $m * $period - 1e-9}]
            set frame [expr {max($frame, [pulse $t $a [expr {$a + $width * $period}]])}]
        }
        set frame [expr {$frame * $frame_high / $vdd}]
        if {$swap} {
            set phases [lmap i {0 2 1 3} {lindex $phases $i}]
        }
        set fields {}
        foreach value [lrange [list $held $input $frame {*}$phases] 0 [expr {$columns - 1}]] {
            lappend fields [format %.15e $t] [format %.15e $value]
        }
        if {$line == $garble} {
            lset fields 3 x
        }
        puts $channel [join $fields " "]
        incr line
    }
    close $channel
}

# a folder of the three records, each with its own options
proc write_folder {name {options {}}} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    foreach tone {1k 10k 30k} {
        set own [expr {[dict exists $options $tone] ? [dict get $options $tone] : {}}]
        write_record $folder $tone {*}$own
    }
    return $folder
}

proc succeeded {result} {
    lassign $result status figures
    return [expr {$status == 0 && [dict exists $figures gain_30k_db]}]
}

# the deck writes each record under the name of the tone it runs, with
# the columns that the script reads
set channel [open $deck r]
set deck_text [read $channel]
close $channel
set tone ""
set written {}
regexp -line {^\.param .*\mtone=(\S+)} $deck_text -> tone
foreach line [split $deck_text \n] {
    if {[regexp {^alterparam\s+tone\s*=\s*(\S+)} $line -> value]} {
        set tone $value
    }
    if {[regexp {^wrdata\s+(\S+)\s+(.+)$} $line -> file vectors]} {
        set named [expr {$file eq "sine_$tone.txt"}]
        set plain [expr {[regexp -all -inline {\S+} $vectors] eq \
            {v(outp)-v(outn) v(inp)-v(inn) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)}}]
        lappend written [list $file $named $plain]
    }
}
check deck_records [expr {[lsort [lmap entry $written {lindex $entry 0}]] eq {sine_10k.txt sine_1k.txt sine_30k.txt}}]
check deck_record_tones [expr {[llength $written] == 3 && [lsearch -index 1 $written 0] < 0}]
check deck_columns [expr {[llength $written] == 3 && [lsearch -index 2 $written 0] < 0}]

# the run folder from SIGNOFF_DIR
set env(SIGNOFF_DIR) [write_folder run]
set result [run_script]
unset env(SIGNOFF_DIR)
check run_folder_found_in_signoff_dir [near $result gain_30k_db [expr {20 * log10(0.5) + [hold_db 30e3]}] 1e-3]

# unequal gains at the three tones, with the hold applied
set gains {1k 0.98 10k 0.71 30k 0.021}
set options [dict map {tone gain} $gains {list gain $gain}]
set result [run_script [write_folder unequal $options]]
foreach {tone gain} $gains frequency {1e3 10e3 30e3} {
    check gain_$tone [near $result gain_${tone}_db [expr {20 * log10($gain) + [hold_db $frequency]}] 1e-3]
}
check attenuation_30k [near $result attenuation_30k_db \
    [expr {20 * log10(0.98 / 0.021) + [hold_db 1e3] - [hold_db 30e3]}] 1e-3]
check hold_factor_30k [expr {abs([hold_db 30e3] + 0.3239) < 1e-4}]

# the phase of the output and the time of the frames do not move the figures
set options [dict map {tone gain} $gains {list gain $gain shift 1.9 offset 12.1e-6}]
set moved [run_script [write_folder moved $options]]
set same [succeeded $result]
dict for {name value} [lindex $result 1] {
    set same [expr {$same && [near $moved $name $value 1e-3]}]
}
check phase_and_timing_free $same

# settling: the earlier window off by 0.0199 dB runs, by 0.0201 dB fails,
# higher and lower
foreach {name early_db} {settle_falling_just_under 0.0199 settle_rising_just_under -0.0199} {
    check ${name}_runs [succeeded [run_script [write_folder $name [dict create 30k [list early_db $early_db]]]]]
}
foreach {name early_db} {settle_falling_just_over 0.0201 settle_rising_just_over -0.0201} {
    check ${name}_fails [refused [run_script [write_folder $name [dict create 30k [list early_db $early_db]]]]]
}

# whole frames: 220 at 1 kHz run, 219 fail
check frames_220_run [succeeded [run_script [write_folder frames_220 {1k {frames 220}}]]]
check frames_219_fail [refused [run_script [write_folder frames_219 {1k {frames 219}}]]]
check frames_39_fail [refused [run_script [write_folder frames_39 {10k {frames 39}}]]]

# input outside the tone's bin at 0.99e-3 and 1.01e-3 of it
check impurity_just_under_runs [succeeded [run_script [write_folder pure {30k {extra 0.99e-3}}]]]
check impurity_just_over_fails [refused [run_script [write_folder impure {30k {extra 1.01e-3}}]]]

# a record holding another tone than its name
check wrong_tone_fails [refused [run_script [write_folder wrong_tone {10k {tone 30e3}}]]]

# input tone of 1.1 mV runs, 0.9 mV fails, and an output without the tone
check input_1_1_mv_runs [succeeded [run_script [write_folder input_large {30k {amplitude 1.1e-3}}]]]
check input_0_9_mv_fails [refused [run_script [write_folder input_small {30k {amplitude 0.9e-3}}]]]
check no_output_fails [refused [run_script [write_folder no_output {30k {gain 0.0}}]]]

# phase 4 rising just outside and just inside the margin after the
# sampling instant (3/8 of a period, and 1/16 of a period of margin)
set squeezed {starts {0.0 0.09 0.18 0.445} width 0.08}
check phase_4_after_margin_runs [succeeded [run_script [write_folder late_phase_4 [list 10k $squeezed]]]]
set squeezed {starts {0.0 0.09 0.18 0.43} width 0.08}
check phase_4_inside_margin_fails [refused [run_script [write_folder early_phase_4 [list 10k $squeezed]]]]

# FRAME that never rises, phases 2 and 3 swapped
check frame_flat_fails [refused [run_script [write_folder frame_flat {30k {frame_high 0.0}}]]]
check phases_swapped_fail [refused [run_script [write_folder swapped {1k {swap 1}}]]]

# held output true only 30 ns away from where the script samples
foreach {name delay} {late_sample_point_seen 30e-9 early_sample_point_seen -30e-9} {
    set result [run_script [write_folder $name [list 30k [list gain 0.021 window_delay $delay]]]]
    check $name [expr {![near $result gain_30k_db [expr {20 * log10(0.021) + [hold_db 30e3]}] 1e-2]}]
}

# missing, empty and garbled input
set folder [write_folder missing]
file delete [file join $folder sine_10k.txt]
check missing_record_fails [refused [run_script $folder]]
set folder [write_folder empty]
close [open [file join $folder sine_1k.txt] w]
check empty_record_fails [refused [run_script $folder]]
check garbled_number_fails [refused [run_script [write_folder garbled {30k {garble 300}}]]]
check missing_column_fails [refused [run_script [write_folder short_line {10k {columns 6}}]]]
check extra_argument_fails [refused [run_script [file join $work run] extra]]

if {!$failed} {
    file delete -force $work
}
exit $failed
