* clock ring bench: phase gaps, widths and supply current of clock_ring
.param vdd={vdd} vcm={vcm}
.param clock=1.25u edge=20n
.param frame_load=20f
.param budget_vdd=3.6

* gate load of one core switch
.subckt switch_gate P PB MID VDD VSS
Xn MID P MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xp MID PB MID VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends

* the switches of one half of the core
* ngspice does not multiply the kit's devices by m on an instance, so each
* switch stands on its own line.
.subckt half_gates P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B MID VDD VSS
X1 P1 P1B MID VDD VSS switch_gate
X2a P2 P2B MID VDD VSS switch_gate
X2b P2 P2B MID VDD VSS switch_gate
X3 P3 P3B MID VDD VSS switch_gate
X4a P4 P4B MID VDD VSS switch_gate
X4b P4 P4B MID VDD VSS switch_gate
XAa PA PAB MID VDD VSS switch_gate
XAb PA PAB MID VDD VSS switch_gate
XAc PA PAB MID VDD VSS switch_gate
XBa PB PBB MID VDD VSS switch_gate
XBb PB PBB MID VDD VSS switch_gate
XBc PB PBB MID VDD VSS switch_gate
X13 P13 P13B MID VDD VSS switch_gate
X234 P234 P234B MID VDD VSS switch_gate
.ends

VCLK CLK 0 pulse(0 {vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})
VMID MID 0 {vcm}

* ring under the load of both halves
* Both loaded rings start in phase 1 with both counter bits low, so they
* run in order from the first CLK edge. The start-up from each power-up
* state is run on unloaded rings in ring_start.sp.
VDD VDD 0 {vdd}
XRING CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD 0 clock_ring
XLOADP P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B MID VDD 0 half_gates
XLOADN P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B MID VDD 0 half_gates
CFRAME FRAME 0 {frame_load}
.ic v(xring.q1)=0 v(xring.q2)=0

* The supply current is read from a second loaded ring on its own 3.6 V
* supply and CLK, where the ring's budget is set.
VSUP VSUP 0 {budget_vdd}
VCLKS CLKS 0 pulse(0 {budget_vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})
XSUP CLKS U1 U1B U2 U2B U3 U3B U4 U4B UA UAB UB UBB U13 U13B U234 U234B UFRAME VSUP 0 clock_ring
XLOADSP U1 U1B U2 U2B U3 U3B U4 U4B UA UAB UB UBB U13 U13B U234 U234B MID VSUP 0 half_gates
XLOADSN U1 U1B U2 U2B U3 U3B U4 U4B UA UAB UB UBB U13 U13B U234 U234B MID VSUP 0 half_gates
CUFRAME UFRAME 0 {frame_load}
.ic v(xsup.q1)=0 v(xsup.q2)=0

* With the trapezoidal method the ring runs out of order at maximum steps
* of 10 ns and more, and even at 1 ns it puts a gap 3 ns off. Gear at
* reltol 1e-4 agrees with gear at 1 ns and reltol 1e-7 within 0.2 ns of
* gap and 0.5% of supply current. The ring's small nodes hold less charge
* than the default charge tolerance, so a flip-flop can settle into the
* wrong state at a CLK edge. At 1e-15 a 300 us run of the whole filter at
* fast_hot stayed in order.
* Keep the default solver: with KLU at this reltol a forced ring's
* flip-flop flipped in the middle of a CLK period at slow_cold and 3.6 V.
.options method=gear reltol=1e-4 chgtol=1e-15
.control
* Twelve whole CLK periods hold two whole frames from the first edge,
* FRAME rising for the third time after edge 11. The record ends 65 ns
* after edge 12, past the last fall of P1 (2.5 ns after it at slow_cold).
tran 20n 15.7u 0 20n
wrdata clock_ring.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(pa) v(pb) v(p13) v(p234) v(p1b) v(p2b) v(p3b) v(p4b) v(pab) v(pbb) v(p13b) v(p234b) v(frame) i(vsup)
.endc
.end
