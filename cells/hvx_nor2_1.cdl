* hvx_nor2_1: Y = !(A | B).
.SUBCKT hvx_nor2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 Y B n1 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
