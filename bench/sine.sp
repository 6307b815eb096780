* filter tones: held output of biquad_lpf for a small differential sine at 30 kHz, 10 kHz and 1 kHz
.param vdd={vdd} vcm={vcm} ibias_scale={ibias_scale}
.param iref={0.5u*ibias_scale}
.param clock=1.25u edge=20n amplitude=0.4 tone=30k load=20f

VDD VDD 0 {vdd}
IREF VDD IBIAS {iref}
VCLK CLK 0 pulse(0 {vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})

* 0.4 Vpp differential, starting at zero with the record
VINP INP 0 sin({vcm} {amplitude/4} {tone})
VINN INN 0 sin({vcm} {-amplitude/4} {tone})

XDUT VDD 0 CLK IBIAS INP INN OUTP OUTN FRAME biquad_lpf
COUTP OUTP 0 {load}
COUTN OUTN 0 {load}
CFRAME FRAME 0 {load}

* Records are saved from 290 us, when the onset of the tone has died away
* (the slowest pole decays with about 40 us), and hold the script's window
* and the one 20 frame periods before it.
.options method=gear reltol=1e-4 chgtol=1e-15
.control
tran 10n 510u 290u 20n
wrdata sine_30k.txt v(outp)-v(outn) v(inp)-v(inn) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)

alterparam tone = 10k
reset
tran 10n 510u 290u 20n
wrdata sine_10k.txt v(outp)-v(outn) v(inp)-v(inn) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)

alterparam tone = 1k
reset
tran 10n 1.41m 290u 20n
wrdata sine_1k.txt v(outp)-v(outn) v(inp)-v(inn) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
.endc
.end
