* hvx_buf_8: X = A, input stage drive 2, output stage in eight fingers.
.SUBCKT hvx_buf_8 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2
MP0 n1 A VDD VDD sg13_hv_pmos w=2.40u l=0.45u ng=2
MN1 X n1 VSS VSS sg13_hv_nmos w=4.80u l=0.45u ng=8
MP1 X n1 VDD VDD sg13_hv_pmos w=9.60u l=0.45u ng=8
.ENDS
