* filter core: both halves of switches and capacitors, the two buffers
* and the bias, clocked from outside by the phases of clock_ring
* The top (capm) plate of each MIM unit comes first; on Ci1 and Ci3 it
* faces the buffer input. The bias current at IBIAS feeds the reference
* diodes of both buffers in parallel.
.subckt biquad_core INP INN OUTP OUTN IBIAS P1 P1B P2 P2B P3 P3B P4 P4B
+ PA PAB PB PBB P13 P13B P234 P234B VDD VSS

* switches of the P half
Xswitch_p1n INP P234 S1P VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p1p INP P234B S1P VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p2n S1P P1 XAP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p2p S1P P1B XAP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p3n XAP PA B1IP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p3p XAP PAB B1IP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p4n XBP PB B1IP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p4p XBP PBB B1IP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p5n B1OP P13 S2P VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p5p B1OP P13B S2P VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p6n S2P P2 YAP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p6p S2P P2B YAP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p7n S2P P4 YBP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p7p S2P P4B YBP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p8n YAP PA B2IP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p8p YAP PAB B2IP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p9n YBP PB B2IP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p9p YBP PBB B2IP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p10n B2OP PA L1P VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p10p B2OP PAB L1P VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p11n B2OP PB L3P VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p11p B2OP PBB L3P VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p12n B2OP P2 S3P VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p12p B2OP P2B S3P VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p13n S3P P3 XBP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p13p S3P P3B XBP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p14n B2OP P4 OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_p14p B2OP P4B OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* switches of the N half
Xswitch_n1n INN P234 S1N VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n1p INN P234B S1N VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n2n S1N P1 XAN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n2p S1N P1B XAN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n3n XAN PA B1IN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n3p XAN PAB B1IN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n4n XBN PB B1IN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n4p XBN PBB B1IN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n5n B1ON P13 S2N VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n5p B1ON P13B S2N VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n6n S2N P2 YAN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n6p S2N P2B YAN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n7n S2N P4 YBN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n7p S2N P4B YBN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n8n YAN PA B2IN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n8p YAN PAB B2IN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n9n YBN PB B2IN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n9p YBN PBB B2IN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n10n B2ON PA L1N VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n10p B2ON PAB L1N VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n11n B2ON PB L3N VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n11p B2ON PBB L3N VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n12n B2ON P2 S3N VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n12p B2ON P2B S3N VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n13n S3N P3 XBN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n13p S3N P3B XBN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n14n B2ON P4 OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xswitch_n14p B2ON P4B OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* capacitors of the P half
Xcs1_p1 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_p2 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_p3 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_p4 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_p5 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_p6 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_p1 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_p2 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_p3 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_p4 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_p5 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs3_p1 S3P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs3_p2 S3P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs3_p3 S3P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs3_p4 S3P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_p1 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_p2 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_p3 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_p4 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_p5 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_p6 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_p7 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_p8 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p1 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p2 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p3 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p4 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p5 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p6 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p7 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p8 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p9 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p10 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p11 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p12 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p13 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p14 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p15 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p16 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p17 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p18 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p19 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p20 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p21 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_p22 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xhold_p1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xhold_p2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xhold_p3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xhold_p4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28

* capacitors of the N half
Xcs1_n1 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_n2 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_n3 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_n4 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_n5 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs1_n6 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_n1 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_n2 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_n3 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_n4 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs2_n5 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs3_n1 S3N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs3_n2 S3N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs3_n3 S3N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xcs3_n4 S3N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_n1 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_n2 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_n3 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_n4 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_n5 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_n6 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_n7 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci1_n8 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n1 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n2 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n3 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n4 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n5 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n6 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n7 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n8 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n9 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n10 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n11 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n12 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n13 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n14 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n15 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n16 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n17 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n18 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n19 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n20 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n21 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci3_n22 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xhold_n1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xhold_n2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xhold_n3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xhold_n4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28

* Ci2 and Ci4 between the halves, each half of the units turned round
Xci2_p1 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_p2 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_p3 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_p4 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_p5 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_p6 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_n1 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_n2 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_n3 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_n4 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_n5 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci2_n6 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci4_p1 YBP YBN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xci4_n1 YBN YBP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28

* buffers
XB1 B1IP B1IN B1OP B1ON IBIAS VDD VSS buffer
XB2 B2IP B2IN B2OP B2ON IBIAS VDD VSS buffer
.ends
