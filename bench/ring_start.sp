* ring start bench: CLK periods from each power-up state of the clock_ring latches to the one-hot order
.param vdd={vdd}
.param clock=1.25u edge=20n
.param clk_start=0 mb1=0 q1=0 mb2=0 q2=0

* CLK from its power-up level, first edge half a period in
VCLK CLK 0 pulse({vdd*clk_start} {vdd*(1-clk_start)} {clock/2} {edge} {edge} {clock/2-edge} {clock})
VDD VDD 0 {vdd}

* unloaded ring with its four latches forced
* The .ic is evaluated again at each reset, so alterparam moves the ring to
* the next state. With CLK low the masters are transparent and lose MB1 and
* MB2 to their inputs at once, so only the four slave states reach the first
* edge. The runs with CLK high hold MB1 and MB2 instead, and set each slave
* to the level its master is about to overwrite.
XS CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD 0 clock_ring
.ic v(xs.xff1.mb)={vdd*mb1} v(xs.q1)={vdd*q1} v(xs.xff2.mb)={vdd*mb2} v(xs.q2)={vdd*q2}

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
* Each record holds twelve whole CLK periods after the first rising edge,
* room for a start of four and eight periods in order, and ends 65 ns after
* edge 12. That edge comes at 15.635 us with CLK starting low and half a
* period later with CLK starting high.
* Run start_low_K forces MB1, Q1, MB2 and Q2 to bits 0 to 3 of K; run
* start_high_K forces MB1 and Q1 to bit 0 of K and MB2 and Q2 to bit 1.
alterparam clk_start = 0
alterparam mb1 = 0
alterparam q1 = 0
alterparam mb2 = 0
alterparam q2 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_low_0.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 1
alterparam q1 = 0
alterparam mb2 = 0
alterparam q2 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_low_1.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 0
alterparam q1 = 1
alterparam mb2 = 0
alterparam q2 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_low_2.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 1
alterparam q1 = 1
alterparam mb2 = 0
alterparam q2 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_low_3.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 0
alterparam q1 = 0
alterparam mb2 = 1
alterparam q2 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_low_4.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 1
alterparam q1 = 0
alterparam mb2 = 1
alterparam q2 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_low_5.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 0
alterparam q1 = 1
alterparam mb2 = 1
alterparam q2 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_low_6.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 1
alterparam q1 = 1
alterparam mb2 = 1
alterparam q2 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_low_7.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 0
alterparam q1 = 0
alterparam mb2 = 0
alterparam q2 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_low_8.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 1
alterparam q1 = 0
alterparam mb2 = 0
alterparam q2 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_low_9.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 0
alterparam q1 = 1
alterparam mb2 = 0
alterparam q2 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_low_10.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 1
alterparam q1 = 1
alterparam mb2 = 0
alterparam q2 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_low_11.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 0
alterparam q1 = 0
alterparam mb2 = 1
alterparam q2 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_low_12.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 1
alterparam q1 = 0
alterparam mb2 = 1
alterparam q2 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_low_13.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 0
alterparam q1 = 1
alterparam mb2 = 1
alterparam q2 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_low_14.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 0
alterparam mb1 = 1
alterparam q1 = 1
alterparam mb2 = 1
alterparam q2 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_low_15.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 1
alterparam mb1 = 0
alterparam q1 = 0
alterparam mb2 = 0
alterparam q2 = 0
reset
tran 20n 16.325u 0 20n
wrdata start_high_0.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 1
alterparam mb1 = 1
alterparam q1 = 1
alterparam mb2 = 0
alterparam q2 = 0
reset
tran 20n 16.325u 0 20n
wrdata start_high_1.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 1
alterparam mb1 = 0
alterparam q1 = 0
alterparam mb2 = 1
alterparam q2 = 1
reset
tran 20n 16.325u 0 20n
wrdata start_high_2.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)

alterparam clk_start = 1
alterparam mb1 = 1
alterparam q1 = 1
alterparam mb2 = 1
alterparam q2 = 1
reset
tran 20n 16.325u 0 20n
wrdata start_high_3.txt v(clk) v(p1) v(p2) v(p3) v(p4) v(xs.xff1.mb) v(xs.q1) v(xs.xff2.mb) v(xs.q2)
.endc
.end
