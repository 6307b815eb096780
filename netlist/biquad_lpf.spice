* fourth-order low-pass filter: the biquad core under the four-phase clock ring
.subckt biquad_lpf VDD VSS CLK IBIAS INP INN OUTP OUTN FRAME
XRING CLK P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B FRAME VDD VSS clock_ring
XCORE INP INN OUTP OUTN IBIAS P1 P1B P2 P2B P3 P3B P4 P4B PA PAB PB PBB P13 P13B P234 P234B
+ VDD VSS biquad_core
.ends
