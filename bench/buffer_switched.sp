* buffer bench: distortion of each pass in the switched filter core
.param vdd={vdd} vcm={vcm} ibias_scale={ibias_scale}
.param iref={0.25u*ibias_scale}
.param cs=0.4p ci1={1.271*cs} ci2={4.930*cs} ci3={3.679*cs} ci4={1.456*cs} ch={cs}
.param period=5u gap=20n edge=5n amplitude=1.0 tone=1k

* switch of the fixture, as in the filter
.subckt fixture_switch A B PH PHB VDD VSS
Xn A PH B VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5
Xp A PHB B VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5
.ends

* one half of the filter core around the two buffers
.subckt fixture_half IN XA S1 S2 YA S3 XB YB L1 L3 B1I B1O B2I B2O OUT
+ P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B VDD VSS
X1 IN S1 P234 P234B VDD VSS fixture_switch
X2 S1 XA P1 P1B VDD VSS fixture_switch
X3 XA B1I PA PAB VDD VSS fixture_switch
X4 XB B1I PB PBB VDD VSS fixture_switch
X5 B1O S2 P13 P13B VDD VSS fixture_switch
X6 S2 YA P2 P2B VDD VSS fixture_switch
X7 S2 YB P4 P4B VDD VSS fixture_switch
X8 YA B2I PA PAB VDD VSS fixture_switch
X9 YB B2I PB PBB VDD VSS fixture_switch
X10 B2O L1 PA PAB VDD VSS fixture_switch
X11 B2O L3 PB PBB VDD VSS fixture_switch
X12 B2O S3 P2 P2B VDD VSS fixture_switch
X13 S3 XB P3 P3B VDD VSS fixture_switch
X14 B2O OUT P4 P4B VDD VSS fixture_switch
C1 S1 VSS {cs}
C2 S2 VSS {cs}
C3 S3 VSS {cs}
C4 XA L1 {ci1}
C5 XB L3 {ci3}
C6 OUT VSS {ch}
.ends

VDD VDD 0 {vdd}
IREF1 VDD IBIAS1 {iref}
IREF2 VDD IBIAS2 {iref}

* four phases and their unions, 25% less the gaps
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

* 1 Vpp differential tone
VINP INP 0 sin({vcm} {amplitude/4} {tone})
VINN INN 0 sin({vcm} {-amplitude/4} {tone})

XHP INP XAP S1P S2P YAP S3P XBP YBP L1P L3P B1IP B1OP B2IP B2OP OUTP
+ P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B VDD 0 fixture_half
XHN INN XAN S1N S2N YAN S3N XBN YBN L1N L3N B1IN B1ON B2IN B2ON OUTN
+ P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B VDD 0 fixture_half
C7 YAP YAN {ci2/4}
C8 YAN YAP {ci2/4}
C9 YBP YBN {ci4/4}
C10 YBN YBP {ci4/4}
XB1 B1IP B1IN B1OP B1ON IBIAS1 VDD 0 buffer
XB2 B2IP B2IN B2OP B2ON IBIAS2 VDD 0 buffer

.options method=gear reltol=1e-5
.control
tran 10n 1.5m 0.5m 10n
wrdata buffer_passes.txt v(b1ip)-v(b1in) v(s2p)-v(s2n) v(b2ip)-v(b2in) v(s3p)-v(s3n) v(outp)-v(outn)
.endc
.end
