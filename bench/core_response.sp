* core response bench: held output of the switched filter core after a differential step
.param vdd={vdd} vcm={vcm} ibias_scale={ibias_scale}
.param iref={0.25u*ibias_scale}
.param period=5u gap=20n edge=5n
.param step=0.2 step_time={50.5*period}
.include bench/core_capacitors.spice
.include bench/core_fixture.spice

VDD VDD 0 {vdd}
IREF1 VDD IBIAS1 {iref}
IREF2 VDD IBIAS2 {iref}

* step between phases 2 and 3 of period 50
* At 0.2 V the buffers move the bandwidth by about 1 Hz against a 0.1 V
* step. The common mode settles from the operating point within 100 us,
* but under mismatch the differential output rings on at the slowest pole
* from about 10 mV, so the step comes 252.5 us in.
VINP INP 0 pwl(0 {vcm} {step_time} {vcm} {step_time+edge} {vcm+step/2})
VINN INN 0 pwl(0 {vcm} {step_time} {vcm} {step_time+edge} {vcm-step/2})

XCORE INP INN OUTP OUTN B1IP B1IN S2P S2N B2IP B2IN S3P S3N IBIAS1 IBIAS2 VDD 0 fixture_core

* At reltol 1e-5 the numerical noise of the held samples moves the 30 kHz
* gain by up to 0.1 dB at slow_cold.
.options method=gear reltol=1e-6
.control
tran 10n 655u 150u 10n
wrdata held_response.txt v(outp)-v(outn) v(inp)-v(inn) v(xcore.p1) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4)
.endc
.end
