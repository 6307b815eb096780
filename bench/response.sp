* filter response: held output of biquad_lpf after a small differential step
.param vdd={vdd} vcm={vcm} ibias_scale={ibias_scale}
.param iref={0.5u*ibias_scale}
.param clock=1.25u edge=20n step=0.4 step_time={200*clock}
.param load=20f

VDD VDD 0 {vdd}
IREF VDD IBIAS {iref}
VCLK CLK 0 pulse(0 {vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})

* The step starts as CLK falls, half a CLK period from every rising edge,
* so it lies clear of the input sampling whichever CLK period is phase 4.
* Under mismatch the differential output settles to its offset with the
* slowest pole's ringing, still 0.5 mV a period at 140 us, so the step
* comes 250 us in.
VINP INP 0 pwl(0 {vcm} {step_time} {vcm} {step_time+5n} {vcm+step/2})
VINN INN 0 pwl(0 {vcm} {step_time} {vcm} {step_time+5n} {vcm-step/2})

XDUT VDD 0 CLK IBIAS INP INN OUTP OUTN FRAME biquad_lpf
COUTP OUTP 0 {load}
COUTN OUTN 0 {load}
CFRAME FRAME 0 {load}

.options method=gear reltol=1e-4 chgtol=1e-15
.control
tran 10n 655u 180u 20n
wrdata held_response.txt v(outp)-v(outn) v(inp)-v(inn) v(frame) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
.endc
.end
