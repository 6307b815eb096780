* filter core on ideal phases: the distortion deck with the clock ring replaced by sources
.param iref={0.5u*ibias_scale}
.param clock=1.25u amplitude=1.0 tone=1k load=20f
.param period={4*clock} gap=20n edge=5n

VDD VDD 0 {vdd}
IREF VDD IBIAS {iref}

* 1 Vpp differential, 200 frame periods to the tone period
VINP INP 0 sin({vcm} {amplitude/4} {tone})
VINN INN 0 sin({vcm} {-amplitude/4} {tone})

* four phases and their unions, 25% less the gaps, as in the core fixture
VP1 P1 0 pulse(0 {vdd} {gap} {edge} {edge} {period/4-2*gap-edge} {period})
VP2 P2 0 pulse(0 {vdd} {period/4+gap} {edge} {edge} {period/4-2*gap-edge} {period})
VP3 P3 0 pulse(0 {vdd} {period/2+gap} {edge} {edge} {period/4-2*gap-edge} {period})
VP4 P4 0 pulse(0 {vdd} {3*period/4+gap} {edge} {edge} {period/4-2*gap-edge} {period})
VPA PA 0 pulse(0 {vdd} {gap} {edge} {edge} {period/2-2*gap-edge} {period})
VPB PB 0 pulse(0 {vdd} {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})
VP13 P13 0 pulse(0 {vdd} {gap} {edge} {edge} {period/4-2*gap-edge} {period/2})
VP234 P234 0 pulse(0 {vdd} {period/4+gap} {edge} {edge} {3*period/4-2*gap-edge} {period})
EP1B P1B 0 VDD P1 1
EP2B P2B 0 VDD P2 1
EP3B P3B 0 VDD P3 1
EP4B P4B 0 VDD P4 1
EPAB PAB 0 VDD PA 1
EPBB PBB 0 VDD PB 1
EP13B P13B 0 VDD P13 1
EP234B P234B 0 VDD P234 1

XCORE INP INN OUTP OUTN IBIAS P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B
+ VDD 0 biquad_core
COUTP OUTP 0 {load}
COUTN OUTN 0 {load}

.options method=gear reltol=1e-4 chgtol=1e-15
.control
tran 10n 1.31m 300u 20n
wrdata held_distortion.txt v(outp)-v(outn) v(p1)
.endc
.end
