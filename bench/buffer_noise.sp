* buffer noise: input-referred noise of one buffer loaded by Cs2
.param vdd={vdd} vcm={vcm} ibias_scale={ibias_scale}
.param iref={0.25u*ibias_scale}
.param cs=0.415p

VDD VDD 0 {vdd}
IREF VDD IBIAS {iref}

* The differential input comes from one source through noiseless
* controlled sources, so the input-referred noise is referred to it. The
* outputs carry Cs2 without its switch, whose fully-on nfet the kit gives
* a negative thermal noise.
VCM MID 0 {vcm}
VDIFF DRIVE 0 dc 0 ac 1
EP SP MID DRIVE 0 0.5
EN SN MID DRIVE 0 -0.5
XDUT SP SN DOP DON IBIAS VDD 0 buffer
C1 DOP 0 {cs}
C2 DON 0 {cs}

.options reltol=1e-5
.control
op

* noise of the filter's band, and the whole output noise that Cs2 samples
noise v(dop,don) vdiff dec 50 100 10k
setplot noise2
let band_irn_uv = inoise_total * 1e6
let band_output_uv = onoise_total * 1e6
print band_irn_uv band_output_uv

noise v(dop,don) vdiff dec 20 1 10g
setplot noise4
let sampled_output_uv = onoise_total * 1e6
print sampled_output_uv
.endc
.end
