* capacitor array demonstration cell
.subckt capacitor_array_demo S1P S2P S3P XAP L1P XBP L3P OUTP S1N S2N S3N XAN L1N XBN L3N OUTN
+ YAP YAN YBP YBN VSS
* cs1 p
Xunit_cs1p1 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1p2 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1p3 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1p4 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1p5 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1p6 S1P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* cs2 p
Xunit_cs2p1 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs2p2 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs2p3 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs2p4 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs2p5 S2P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* cs3 p
Xunit_cs3p1 S3P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs3p2 S3P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs3p3 S3P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs3p4 S3P VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* ci1 p
Xunit_ci1p1 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1p2 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1p3 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1p4 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1p5 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1p6 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1p7 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1p8 XAP L1P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* ci3 p
Xunit_ci3p1 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p2 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p3 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p4 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p5 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p6 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p7 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p8 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p9 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p10 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p11 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p12 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p13 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p14 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p15 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p16 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p17 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p18 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p19 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p20 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p21 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3p22 XBP L3P sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* hold p
Xunit_holdp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_holdp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_holdp3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_holdp4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* cs1 n
Xunit_cs1n1 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1n2 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1n3 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1n4 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1n5 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs1n6 S1N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* cs2 n
Xunit_cs2n1 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs2n2 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs2n3 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs2n4 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs2n5 S2N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* cs3 n
Xunit_cs3n1 S3N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs3n2 S3N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs3n3 S3N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_cs3n4 S3N VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* ci1 n
Xunit_ci1n1 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1n2 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1n3 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1n4 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1n5 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1n6 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1n7 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci1n8 XAN L1N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* ci3 n
Xunit_ci3n1 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n2 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n3 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n4 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n5 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n6 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n7 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n8 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n9 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n10 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n11 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n12 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n13 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n14 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n15 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n16 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n17 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n18 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n19 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n20 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n21 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci3n22 XBN L3N sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* hold n
Xunit_holdn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_holdn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_holdn3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_holdn4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* ci2 p
Xunit_ci2p1 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2p2 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2p3 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2p4 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2p5 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2p6 YAP YAN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* ci2 n
Xunit_ci2n1 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2n2 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2n3 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2n4 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2n5 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
Xunit_ci2n6 YAN YAP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* ci4 p
Xunit_ci4p1 YBP YBN sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
* ci4 n
Xunit_ci4n1 YBN YBP sky130_fd_pr__cap_mim_m3_1 W=6.28 L=6.28
.ends
