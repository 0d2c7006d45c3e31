* hvx_o21ai_1: Y = !((A1 | A2) & B1). The A1-A2 pull-up in two series chains; A1's and A2's
* NMOS in two fingers each to pair with them.
.SUBCKT hvx_o21ai_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y B1 n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 n1 A1 VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2
MN2 n1 A2 VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2
MP0 Y A1 n2 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 n2 A2 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP2 Y A1 n3 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP3 n3 A2 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP4 Y B1 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
