* hvx_aoi21_1: Y = !((A1 & A2) | B).
.SUBCKT hvx_aoi21_1 Y A1 A2 B VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 n1 A2 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN2 Y B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 n2 A1 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 n2 A2 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP2 Y B n2 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
