* filter distortion: held output of biquad_lpf for a 1 Vpp differential tone, and its supply current
.param vdd={vdd} vcm={vcm} ibias_scale={ibias_scale}
.param iref={0.5u*ibias_scale}
.param clock=1.25u edge=20n amplitude=1.0 tone=1k load=20f

VDD VDD 0 {vdd}
IREF VDD IBIAS {iref}
VCLK CLK 0 pulse(0 {vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})

* 1 Vpp differential, 200 frame periods to the tone period
VINP INP 0 sin({vcm} {amplitude/4} {tone})
VINN INN 0 sin({vcm} {-amplitude/4} {tone})

XDUT VDD 0 CLK IBIAS INP INN OUTP OUTN FRAME biquad_lpf
COUTP OUTP 0 {load}
COUTN OUTN 0 {load}
CFRAME FRAME 0 {load}

.options method=gear reltol=1e-4 chgtol=1e-15
.control
tran 10n 1.31m 300u 20n
wrdata held_distortion.txt v(outp)-v(outn) v(frame) i(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
.endc
.end
