* buffer bench: distortion of each pass in the switched filter core
.param vdd={vdd} vcm={vcm} ibias_scale={ibias_scale}
.param iref={0.25u*ibias_scale}
.param period=5u gap=20n edge=5n amplitude=1.0 tone=1k
.include bench/core_capacitors.spice
.include bench/core_fixture.spice

VDD VDD 0 {vdd}
IREF1 VDD IBIAS1 {iref}
IREF2 VDD IBIAS2 {iref}

* 1 Vpp differential tone
VINP INP 0 sin({vcm} {amplitude/4} {tone})
VINN INN 0 sin({vcm} {-amplitude/4} {tone})

XCORE INP INN OUTP OUTN B1IP B1IN S2P S2N B2IP B2IN S3P S3N IBIAS1 IBIAS2 VDD 0 fixture_core

.options method=gear reltol=1e-5
.control
tran 10n 1.5m 0.5m 10n
meas tran core_supply avg i(VDD) from=0.5m to=1.5m
let core_supply_ua = -core_supply * 1e6
print core_supply_ua
wrdata buffer_passes.txt v(b1ip)-v(b1in) v(s2p)-v(s2n) v(b2ip)-v(b2in) v(s3p)-v(s3n) v(outp)-v(outn)
.endc
.end
