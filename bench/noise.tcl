set bench [file dirname [file normalize [info script]]]
set root [file dirname $bench]
source [file join $bench sampled.tcl]
source [file join $bench noise_netlist.tcl]

set clock 1.25e-6
set period [expr {4 * $clock}]
set settle_frames 20
set step_time 150e-6
set quiet_start 20e-6
set quiet_stop 500e-6

# The ring is started in phase 1 with both bits low, so phase 1 runs until the
# first CLK edge at half a CLK period, and phase 1 rises again with the
# edge three CLK periods later. The sources change 0.2 us after the CLK
# edge that starts their phase, when the phase has risen.
set phase1_edge [expr {3.5 * $clock}]
set first_change [expr {$phase1_edge + 0.2e-6}]

if {[llength $argv] != 1 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 1} {
    sampled::fail "usage: noise.tcl FRAMES"
}
set frames [lindex $argv 0]
foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        sampled::fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)


# source sizes from the sizes file and the kit's MIM model
source [file join $root design sizes.tcl]
set unit [dict get $capacitors unit]
if {[catch {
    set capacitance [noise_netlist::unit_capacitance $env(SIGNOFF_HEADER) [dict get $unit w] [dict get $unit l]]
    set sources [noise_netlist::sources [noise_netlist::capacitances $capacitors $capacitance] $env(SIGNOFF_TEMP)]
    set cells [sampled::read_text $env(SIGNOFF_NETLIST)]
    noise_netlist::check_units $cells $capacitors
    sampled::write_text [file join $folder noise_cells.spice] \
        [noise_netlist::insert $cells $sources $first_change $period 1.0]
    sampled::write_text [file join $folder quiet_cells.spice] \
        [noise_netlist::insert $cells $sources $first_change $period 0.0]
} message]} {
    sampled::fail $message
}

set table [format "%-14s %6s %4s %5s %10s %10s\n" event switch net phase loop_ff sigma_uv]
foreach source $sources {
    lassign $source name switch stem phase loop variance
    append table [format "%-14s %6d %4s %5d %10.2f %10.2f\n" \
        $name $switch $stem $phase [expr {$loop * 1e15}] [expr {sqrt($variance) * 1e6}]]
}
sampled::write_text [file join $folder sources.txt] $table

# decks
proc deck {title cells input start stop record} {
    global env
    return [string map [list @TITLE@ $title @HEADER@ $env(SIGNOFF_HEADER) @CELLS@ $cells \
        @INPUT@ $input @START@ [format %.9g $start] @STOP@ [format %.9g $stop] @RECORD@ $record] {* @TITLE@
.include "@HEADER@"
.include "@CELLS@"
.param iref={0.5u*ibias_scale}
.param clock=1.25u edge=20n step=0.4 load=20f

VDD VDD 0 {vdd}
IREF VDD IBIAS {iref}
VCLK CLK 0 pulse(0 {vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})
@INPUT@

XDUT VDD 0 CLK IBIAS INP INN OUTP OUTN FRAME biquad_lpf
COUTP OUTP 0 {load}
COUTN OUTN 0 {load}
CFRAME FRAME 0 {load}
.ic v(xdut.xring.q1)=0 v(xdut.xring.q2)=0

.options method=gear reltol=1e-4 chgtol=1e-15
.control
tran 10n @STOP@ @START@ 20n
wrdata @RECORD@ v(outp)-v(outn) v(inp)-v(inn) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
.endc
.end
}]
}

set noise_start [expr {$phase1_edge + $settle_frames * $period - 0.1 * $clock}]
set noise_stop [expr {$noise_start + ($frames + 1) * $period}]
sampled::write_text [file join $folder noise.sp] [deck "kT/C noise of biquad_lpf from trrandom sources on its sampling switches" \
    noise_cells.spice "VINP INP 0 {vcm}\nVINN INN 0 {vcm}" $noise_start $noise_stop held_noise.txt]

# the same with the sources at zero, then a step for the dc gain
sampled::write_text [file join $folder quiet.sp] [deck "biquad_lpf with its kT/C sources at zero, and a differential step" \
    quiet_cells.spice [string map [list @TIME@ $step_time] \
    "VINP INP 0 pwl(0 {vcm} @TIME@ {vcm} {@TIME@+5n} {vcm+step/2})\nVINN INN 0 pwl(0 {vcm} @TIME@ {vcm} {@TIME@+5n} {vcm-step/2})"] \
    $quiet_start $quiet_stop held_quiet.txt]

# runs
cd $folder
sampled::simulate $folder quiet
sampled::simulate $folder noise

if {[catch {exec tclsh [file join $bench held_response.tcl] [file join $folder held_quiet.txt] 2>@1} response]} {
    sampled::fail "held_response.tcl on the quiet record: $response"
}
if {![regexp -line {^dc_gain_db = (\S+)$} $response -> dc_gain_db]} {
    sampled::fail "held_response.tcl printed no dc_gain_db"
}
if {[catch {exec tclsh [file join $bench held_noise.tcl] [file join $folder held_noise.txt] \
        [file join $folder held_quiet.txt] $dc_gain_db $first_change 2>@1} figures]} {
    sampled::fail "held_noise.tcl: $figures"
}
puts "dc_gain_db = $dc_gain_db"
puts $figures
