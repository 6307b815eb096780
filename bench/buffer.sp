* buffer bench: operating point, gain and loaded bandwidth
.param vdd={vdd} vcm={vcm} ibias_scale={ibias_scale}
.param iref={0.25u*ibias_scale}
.param cs=0.4p

* switch of the fixture, as in bench/core_fixture.spice
.subckt fixture_switch A B PH PHB VDD VSS
Xn A PH B VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xp A PHB B VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends

VDD VDD 0 {vdd}
IREF1 VDD IBIAS1 {iref}
IREF2 VDD IBIAS2 {iref}

* buffer loaded by one sampling capacitor through a closed switch
VCMP SPC 0 {vcm}
VCMN SNC 0 {vcm}
VDIFFP SP SPC dc 0 ac 0.5
VDIFFN SN SNC dc 0 ac -0.5
VSUPPLY1 VDD VDD1 0
XDUT SP SN DOP DON IBIAS1 VDD1 0 buffer
XLP DOP DLP VDD 0 VDD 0 fixture_switch
XLN DON DLN VDD 0 VDD 0 fixture_switch
C1 DLP 0 {cs}
C2 DLN 0 {cs}

* next pass, fed at the common mode that the first one gives; copied
* through ideal sources, so it does not load the first
VSHIFT SHIFT 0 0
ENP NP SHIFT DOP 0 1
ENN NN SHIFT DON 0 1
VSUPPLY2 VDD VDD2 0
XNEXT NP NN NOP NON IBIAS2 VDD2 0 buffer

.options reltol=1e-5
.control
op
let out_cm_v = (v(dop) + v(don)) / 2
let tail_v = v(xdut.tail)
let next_tail_v = v(xnext.tail)
let tail_ua = i(VSUPPLY1) * 1e6
let next_tail_ua = i(VSUPPLY2) * 1e6
print out_cm_v tail_v next_tail_v tail_ua

* The same currents with both inputs 0.4 V higher, where the tails are
* well in saturation; the ratio tells how much current the operating
* point costs.
let nominal_cm = @vcmp[dc]
let high_cm = nominal_cm + 0.4
alter vcmp dc = $&high_cm
alter vcmn dc = $&high_cm
alter vshift dc = 0.4
op
let tail_ratio = op1.tail_ua / (i(VSUPPLY1) * 1e6)
let next_tail_ratio = op1.next_tail_ua / (i(VSUPPLY2) * 1e6)
print tail_ratio next_tail_ratio

setplot op1
alter vcmp dc = $&nominal_cm
alter vcmn dc = $&nominal_cm
alter vshift dc = 0
dc VDIFFP -0.01 0.01 0.01
let gain = (v(dop)[2] - v(don)[2] - v(dop)[0] + v(don)[0]) / 0.02
print gain

ac dec 40 1k 1g
let response = mag(v(dop) - v(don))

* capacitance of one input with the two driven in antiphase, the charge
* that each input carries between the sections per volt of its own swing
let input_cap_ff = -imag(i(vdiffp)[0]) / (2 * pi * frequency[0] * 0.5) * 1e15
print input_cap_ff
let level = 0.7071 * response[0]
meas ac bandwidth_hz when response=level fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
print bandwidth_mhz
.endc
.end
