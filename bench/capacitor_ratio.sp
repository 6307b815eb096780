* capacitor array bench: ratio of Ci1 to Cs1 of the P half
* Each capacitance is read as the current into one top plate held at ac
* ground while only its own lower plate is driven, so wiring to the other
* nets does not count.
.param vdd={vdd}
VS1P S1P 0 0
VXAP XAP 0 0
VL1P L1P 0 dc 0 ac 1
VVSS VSS 0 dc 0 ac 0
XDUT S1P S2P S3P XAP L1P XBP L3P OUTP S1N S2N S3N XAN L1N XBN L3N OUTN
+ YAP YAN YBP YBN VSS capacitor_array_demo
VS2P S2P 0 0
VS3P S3P 0 0
VXBP XBP 0 0
VL3P L3P 0 0
VOUTP OUTP 0 0
VS1N S1N 0 0
VS2N S2N 0 0
VS3N S3N 0 0
VXAN XAN 0 0
VL1N L1N 0 0
VXBN XBN 0 0
VL3N L3N 0 0
VOUTN OUTN 0 0
VYAP YAP 0 0
VYAN YAN 0 0
VYBP YBP 0 0
VYBN YBN 0 0

.control
ac lin 1 10k 10k
let ci1_ff = abs(imag(i(vxap))) / (2 * pi * frequency) * 1e15
print ci1_ff
alter @vl1p[acmag] = 0
alter @vvss[acmag] = 1
ac lin 1 10k 10k
let cs1_ff = abs(imag(i(vs1p))) / (2 * pi * frequency) * 1e15
let ratio = ac1.ci1_ff / cs1_ff
print cs1_ff ratio
.endc
.end
