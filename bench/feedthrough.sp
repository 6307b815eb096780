* filter clock feedthrough: continuous differential output of biquad_lpf at zero input
.param iref={0.5u*ibias_scale}
.param clock=1.25u edge=20n load=20f

VDD VDD 0 {vdd}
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
tran 10n 325u 280u 20n
wrdata clock_feedthrough.txt v(outp) v(outn) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
.endc
.end
