* filter supply rejection: differential output of biquad_lpf for a 10 mV tone on VDD
.param iref={0.5u*ibias_scale}
.param clock=1.25u edge=20n ripple=10m tone=1k load=20f

* 10 mV amplitude at 1 kHz, 200 frame periods to the tone period
VDD VDD 0 sin({vdd} {ripple} {tone})
IREF VDD IBIAS {iref}
VCLK CLK 0 pulse(0 {vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})

VINP INP 0 {vcm}
VINN INN 0 {vcm}

XDUT VDD 0 CLK IBIAS INP INN OUTP OUTN FRAME biquad_lpf
COUTP OUTP 0 {load}
COUTN OUTN 0 {load}
CFRAME FRAME 0 {load}

.options method=gear reltol=1e-4 chgtol=1e-15
.control
tran 10n 760u 450u 20n
wrdata supply_rejection.txt v(outp) v(outn) v(vdd) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
.endc
.end
