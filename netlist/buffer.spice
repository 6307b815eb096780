* open-loop unity-gain buffer
* The pair device on INP drains into OUTN, which makes the buffer
* non-inverting from INP-INN to OUTP-OUTN.
.subckt buffer INP INN OUTP OUTN IBIAS VDD VSS

* pair in an isolated p-well on the tail
Xpair_a1 OUTN INP TAIL TAIL sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=8.5
Xpair_b1 OUTP INN TAIL TAIL sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=8.5

* diode loads, each in an isolated p-well on its output
Xload_a1 VDD VDD OUTN OUTN sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=8.5
Xload_b1 VDD VDD OUTP OUTP sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=8.5

* tail mirror, 13 to 1
Xreference_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_6 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_7 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_8 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_9 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_10 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_11 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_12 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
Xtail_13 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=4.0
.ends
