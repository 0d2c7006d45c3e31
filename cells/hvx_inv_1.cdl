* hvx_inv_1: Y = !A. 3.3 V thick-oxide devices; PMOS at twice the NMOS width.
.SUBCKT hvx_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
