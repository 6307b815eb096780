* filter core fixture: kit switches and MIM units around two buffers,
* driven by ideal phases; included by the core benches

* switch as in the filter, with the junctions of a one-contact device row
.subckt fixture_switch A B PH PHB VDD VSS
Xn A PH B VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xp A PHB B VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends

* one half of the core around the two buffers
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
XC S1 S2 S3 XA L1 XB L3 OUT VSS core_capacitors_half
.ends

* four phases and their unions, 25% less the gaps; phase 1 starts one gap
* after each multiple of the period
.subckt fixture_clock P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B VDD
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
.ends

* both halves, the capacitors between them and the two buffers
.subckt fixture_core INP INN OUTP OUTN B1IP B1IN S2P S2N B2IP B2IN S3P S3N IBIAS1 IBIAS2 VDD VSS
XCLOCK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B VDD fixture_clock
XHP INP XAP S1P S2P YAP S3P XBP YBP L1P L3P B1IP B1OP B2IP B2OP OUTP
+ P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B VDD VSS fixture_half
XHN INN XAN S1N S2N YAN S3N XBN YBN L1N L3N B1IN B1ON B2IN B2ON OUTN
+ P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B VDD VSS fixture_half
XBETWEEN YAP YAN YBP YBN core_capacitors_between
XB1 B1IP B1IN B1OP B1ON IBIAS1 VDD VSS buffer
XB2 B2IP B2IN B2OP B2ON IBIAS2 VDD VSS buffer
.ends
