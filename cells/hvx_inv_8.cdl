* hvx_inv_8: Y = !A, eight fingers.
.SUBCKT hvx_inv_8 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=4.80u l=0.45u ng=8
MP0 Y A VDD VDD sg13_hv_pmos w=9.60u l=0.45u ng=8
.ENDS
