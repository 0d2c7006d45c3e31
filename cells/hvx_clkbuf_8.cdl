* hvx_clkbuf_8: X = A, clock buffer: both stages at PMOS/NMOS = 1.20/0.45 per finger, so that
* rise and fall match (hvx_inv_1's 1.20/0.60 rises ~1.25x slower than it falls); input stage
* drive 2, output stage drive 8.
.SUBCKT hvx_clkbuf_8 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.90u l=0.45u ng=2
MP0 n1 A VDD VDD sg13_hv_pmos w=2.40u l=0.45u ng=2
MN1 X n1 VSS VSS sg13_hv_nmos w=3.60u l=0.45u ng=8
MP1 X n1 VDD VDD sg13_hv_pmos w=9.60u l=0.45u ng=8
.ENDS
