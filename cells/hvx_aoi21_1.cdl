* hvx_aoi21_1: Y = !((A1 & A2) | B). B's devices in two fingers, so that the series pull-up
* (A1 or A2, then B) has the strength of one 1.2 um PMOS in series with a 2.4 um one.
.SUBCKT hvx_aoi21_1 Y A1 A2 B VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 n1 A2 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN2 Y B VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2
MP0 n2 A1 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 n2 A2 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP2 Y B n2 VDD sg13_hv_pmos w=2.40u l=0.45u ng=2
.ENDS
