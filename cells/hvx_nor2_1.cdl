* hvx_nor2_1: Y = !(A | B). Two series pull-up chains (A, B) of 1.2 um each, so the pull-up
* has the strength of one 1.2 um PMOS; NMOS in two fingers each to pair with them.
.SUBCKT hvx_nor2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2
MN1 Y B VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=2
MP0 n1 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 Y B n1 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP2 n2 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP3 Y B n2 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
