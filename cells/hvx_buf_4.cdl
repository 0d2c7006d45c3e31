* hvx_buf_4: X = A, input stage drive 1, output stage in four fingers.
.SUBCKT hvx_buf_4 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN1 X n1 VSS VSS sg13_hv_nmos w=2.40u l=0.45u ng=4
MP1 X n1 VDD VDD sg13_hv_pmos w=4.80u l=0.45u ng=4
.ENDS
