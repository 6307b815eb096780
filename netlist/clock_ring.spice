* four-phase clock ring
* positive-edge master-slave flip-flop of transmission gates; S is the
* slave's storage node, which the ring bench forces at power-up
.subckt ring_flip_flop D Q CK CKB VDD VSS
Xlogic_m1n D CKB M VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_m1p D CK M VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_m2n MB M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_m2p MB M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_m3n MF MB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_m3p MF MB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_m4n MF CK M VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_m4p MF CKB M VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_s1n MB CK S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_s1p MB CKB S VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_s2n Q S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_s2p Q S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_s3n SF Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_s3p SF Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_s4n SF CKB S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_s4p SF CK S VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
.ends

* phase driver: P follows X with its rising edge delayed by two starved
* inverters, so a phase rises only after the phase before it has fallen
* The starving stack sits next to the output node, where its channel is
* pinched off. On the rail side its channel charge would share onto the
* output as soon as the logic device turns on, and the delay would vanish.
.subckt ring_phase X P PB VDD VSS
Xstarve_d1n Y VDD N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20.0
Xdelay_d1n N4 VDD N1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8.0
Xlogic_d1n N1 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_d1p Y X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_d2n XD Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xstarve_d2p XD VSS N5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20.0
Xdelay_d2p N5 VSS N2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8.0
Xlogic_d2p N2 Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_g1n PB X N3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_g2n N3 XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_g1p PB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xweak_g2p PB XD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4.0
Xlogic_o1n P PB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_o1p P PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
.ends

.subckt clock_ring CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD VSS
* CLK squared by a long-channel inverter, which keeps the crossover
* current of slow CLK edges small
Xinput_1n CLKI CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4.0
Xinput_1p CLKI CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4.0
Xlogic_c1n CK CLKI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_c1p CK CLKI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_c2n CKB CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_c2p CKB CK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5

* ring of four, the first fed by NOR(Q1, Q2, Q3)
Xlogic_r1n D1 Q1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_r2n D1 Q2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_r3n D1 Q3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_r1p R1 Q1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_r2p R2 Q2 R1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_r3p D1 Q3 R2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XFF1 D1 Q1 CK CKB VDD VSS ring_flip_flop
XFF2 Q1 Q2 CK CKB VDD VSS ring_flip_flop
XFF3 Q2 Q3 CK CKB VDD VSS ring_flip_flop
XFF4 Q3 Q4 CK CKB VDD VSS ring_flip_flop

* halves and unions from pairs of stages that do not change together
* QA = Q1 or Q2 = NOR(Q3, Q4), QB = NOR(Q1, Q2), Q13 = NOR(Q2, Q4), Q234 = not Q1
Xlogic_a1n QA Q3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_a2n QA Q4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_a1p A1 Q3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_a2p QA Q4 A1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_b1n QB Q1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_b2n QB Q2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_b1p B1 Q1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_b2p QB Q2 B1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_u1n Q13 Q2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_u2n Q13 Q4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_u1p U1 Q2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_u2p Q13 Q4 U1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_v1n Q234 Q1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_v1p Q234 Q1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5

XPH1 Q1 P1 P1B VDD VSS ring_phase
XPH2 Q2 P2 P2B VDD VSS ring_phase
XPH3 Q3 P3 P3B VDD VSS ring_phase
XPH4 Q4 P4 P4B VDD VSS ring_phase
XPHA QA PA PAB VDD VSS ring_phase
XPHB QB PB PBB VDD VSS ring_phase
XPH13 Q13 P13 P13B VDD VSS ring_phase
XPH234 Q234 P234 P234B VDD VSS ring_phase

* FRAME, phase 1 buffered
Xlogic_f1n FRAME P1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
Xlogic_f1p FRAME P1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
.ends
