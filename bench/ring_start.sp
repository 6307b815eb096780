* ring start bench: CLK periods from each power-up state of clock_ring to the one-hot order
.param vdd={vdd}
.param clock=1.25u edge=20n
.param q1=0 q2=0 q3=0 q4=0

VCLK CLK 0 pulse(0 {vdd} {clock/2} {edge} {edge} {clock/2-edge} {clock})
VDD VDD 0 {vdd}

* unloaded ring in the power-up state q1 to q4
* Qi = 1 is the slave node S of flip-flop i low. The .ic is evaluated again
* at each reset, so alterparam moves the ring to the next state.
XS CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD 0 clock_ring
.ic v(xs.xff1.s)={vdd*(1-q1)} v(xs.xff2.s)={vdd*(1-q2)} v(xs.xff3.s)={vdd*(1-q3)} v(xs.xff4.s)={vdd*(1-q4)}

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
* Twelve whole CLK periods hold a start-up of four and eight periods in
* order; the record ends 65 ns after edge 12. State K has Qi = 1 where
* bit i-1 of K is set.
alterparam q1 = 0
alterparam q2 = 0
alterparam q3 = 0
alterparam q4 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_0.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 1
alterparam q2 = 0
alterparam q3 = 0
alterparam q4 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_1.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 0
alterparam q2 = 1
alterparam q3 = 0
alterparam q4 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_2.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 1
alterparam q2 = 1
alterparam q3 = 0
alterparam q4 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_3.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 0
alterparam q2 = 0
alterparam q3 = 1
alterparam q4 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_4.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 1
alterparam q2 = 0
alterparam q3 = 1
alterparam q4 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_5.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 0
alterparam q2 = 1
alterparam q3 = 1
alterparam q4 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_6.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 1
alterparam q2 = 1
alterparam q3 = 1
alterparam q4 = 0
reset
tran 20n 15.7u 0 20n
wrdata start_7.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 0
alterparam q2 = 0
alterparam q3 = 0
alterparam q4 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_8.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 1
alterparam q2 = 0
alterparam q3 = 0
alterparam q4 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_9.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 0
alterparam q2 = 1
alterparam q3 = 0
alterparam q4 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_10.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 1
alterparam q2 = 1
alterparam q3 = 0
alterparam q4 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_11.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 0
alterparam q2 = 0
alterparam q3 = 1
alterparam q4 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_12.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 1
alterparam q2 = 0
alterparam q3 = 1
alterparam q4 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_13.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 0
alterparam q2 = 1
alterparam q3 = 1
alterparam q4 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_14.txt v(clk) v(p1) v(p2) v(p3) v(p4)

alterparam q1 = 1
alterparam q2 = 1
alterparam q3 = 1
alterparam q4 = 1
reset
tran 20n 15.7u 0 20n
wrdata start_15.txt v(clk) v(p1) v(p2) v(p3) v(p4)
.endc
.end
