* hvx_inv_4: Y = !A, four fingers.
.SUBCKT hvx_inv_4 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=2.40u l=0.45u ng=4
MP0 Y A VDD VDD sg13_hv_pmos w=4.80u l=0.45u ng=4
.ENDS
