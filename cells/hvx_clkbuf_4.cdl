* hvx_clkbuf_4: X = A, clock buffer: both stages at PMOS/NMOS = 1.20/0.45 per finger, so that
* rise and fall match (hvx_inv_1's 1.20/0.60 rises ~1.25x slower than it falls); input stage
* drive 1, output stage drive 4.
.SUBCKT hvx_clkbuf_4 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN1 X n1 VSS VSS sg13_hv_nmos w=1.80u l=0.45u ng=4
MP1 X n1 VDD VDD sg13_hv_pmos w=4.80u l=0.45u ng=4
.ENDS
