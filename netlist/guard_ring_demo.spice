* guard ring demonstration cell
.subckt guard_ring_demo S1 D1 G1 S2 D2 G2 S3 D3 G3 B3 VDD VSS
Xsubstrate_1 D1 G1 S1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=1.0
Xwell_1 D2 G2 S2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=1.0
Xisolated_1 D3 G3 S3 B3 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=1.0
.ends
