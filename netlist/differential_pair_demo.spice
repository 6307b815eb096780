* differential pair demonstration cell
.subckt differential_pair_demo INP1 INN1 OUTP1 OUTN1 TAIL1 INP2 INN2 OUT2 TAIL2 MIR2 VDD VSS
Xpair_1 OUTN1 INP1 TAIL1 TAIL1 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xpair_2 OUTN1 INP1 TAIL1 TAIL1 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xpair_3 OUTP1 INN1 TAIL1 TAIL1 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xpair_4 OUTP1 INN1 TAIL1 TAIL1 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xload_1 VDD VDD OUTN1 OUTN1 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xload_2 VDD VDD OUTN1 OUTN1 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xload_3 VDD VDD OUTP1 OUTP1 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xload_4 VDD VDD OUTP1 OUTP1 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xpair_5 MIR2 INP2 TAIL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xpair_6 MIR2 INP2 TAIL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xpair_7 OUT2 INN2 TAIL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xpair_8 OUT2 INN2 TAIL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4.0
Xload_5 MIR2 MIR2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=4.0
Xload_6 MIR2 MIR2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=4.0
Xload_7 OUT2 MIR2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=4.0
Xload_8 OUT2 MIR2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=4.0
.ends
