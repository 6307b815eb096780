* transmission gate demonstration cell
.subckt transmission_gate_demo A B CK CKB IN OUT VDD VSS
Xswitch_n A CK B VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5
Xswitch_p A CKB B VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5
Xinverter_n OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5
Xinverter_p OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.5
.ends
