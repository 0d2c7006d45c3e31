* hvx_inv_2: Y = !A, two fingers.
.SUBCKT hvx_inv_2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2
MP0 Y A VDD VDD sg13_hv_pmos w=2.40u l=0.45u ng=2
.ENDS
