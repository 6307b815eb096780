* four-phase clock ring: a two-bit Johnson counter and a delayed copy of each bit
* Each phase is decoded one gate deep from a bit and a delayed copy, so it
* falls as soon as the counter moves and rises one delay later. The gate
* gives the complement and an inverter the phase, so each switch's pfet
* turns off before its nfet and turns on before it.

* positive-edge master-slave flip-flop of clocked inverters
* Under an overlap of CK and CKB both latches can only pull down (both
* high) or only pull up (both low), so data cannot race through both.
.subckt ring_flip_flop D Q QB CK CKB VDD VSS
Xlogic_m1p MU D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m2p MB CK MU VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m2n MB CKB MD VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m1n MD D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m3p M MB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m3n M MB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m4p KU M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m5p MB CKB KU VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m5n MB CK KD VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_m4n KD M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s1p SU MB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s2p Q CKB SU VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s2n Q CK SD VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s1n SD MB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s3p QB Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s3n QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s4p TU QB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s5p Q CK TU VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s5n Q CKB TD VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_s4n TD QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
.ends

* delayed copy D of a bit and its complement DB
* The slow inverter charges the gate of a long-channel inverter, which sets
* the delay without added capacitance.
.subckt ring_delay Q D DB VDD VSS
Xdelayn_1 S Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20.0 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xdelayp_1 S Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=12.0 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xsquare_1 D S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=9.0 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xsquare_2 D S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=9.0 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_n DB D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_p DB D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
.ends

* complement and phase: PB = NAND(A, B), P = NOT PB
.subckt ring_nand A B PB P VDD VSS
Xlogic_1p PB A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_2p PB B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_1n PB A PD VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_2n PD B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_3p P PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_3n P PB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
.ends

* complement and phase: PB = NOR(A, B), P = NOT PB
.subckt ring_nor A B PB P VDD VSS
Xlogic_1p PU A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_2p PB B PU VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_1n PB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_2n PB B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_3p P PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_3n P PB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
.ends

* complement and phase: PB = NOT (A and B or C and D), P = NOT PB
.subckt ring_aoi A B C D PB P VDD VSS
Xlogic_1p UP A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_2p UP B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_3p PB C UP VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_4p PB D UP VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_1n PB A NA VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_2n NA B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_3n PB C NC VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_4n NC D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_5p P PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_5n P PB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
.ends

.subckt clock_ring CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD VSS
* CLK squared by a long-channel inverter, which keeps the crossover
* current of slow CLK edges small
Xinput_1n CKB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4.0 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xinput_1p CKB CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4.0 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_c1n CK CKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_c1p CK CKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42

* Johnson counter: Q1 Q2 = 00, 10, 11, 01 in phases 1 to 4
XFF1 Q2B Q1 Q1B CK CKB VDD VSS ring_flip_flop
XFF2 Q1 Q2 Q2B CK CKB VDD VSS ring_flip_flop
XD1 Q1 D1 D1B VDD VSS ring_delay
XD2 Q2 D2 D2B VDD VSS ring_delay

* Each output takes the bit whose change ends it and the delayed copy of
* the bit whose change starts it (P2 = D1 and not Q2, P234 = D1 or Q2).
XP1 Q1B D2B P1B P1 VDD VSS ring_nand
XP2 Q2B D1 P2B P2 VDD VSS ring_nand
XP3 Q1 D2 P3B P3 VDD VSS ring_nand
XP4 Q2 D1B P4B P4 VDD VSS ring_nand
XPA Q2B D2B PAB PA VDD VSS ring_nand
XPB Q2 D2 PBB PB VDD VSS ring_nand
XP234 Q2 D1 P234B P234 VDD VSS ring_nor
XP13 Q1 D2 Q1B D2B P13B P13 VDD VSS ring_aoi

* FRAME, phase 1 buffered
Xlogic_f1n FRAME P1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xlogic_f1p FRAME P1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
.ends
