* hvx_nand2_2: Y = !(A & B), drive 2: two hvx_nand2_1 pull-down chains, PMOS in two fingers.
.SUBCKT hvx_nand2_2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 n1 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN2 Y A n2 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN3 n2 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.40u l=0.45u ng=2
MP1 Y B VDD VDD sg13_hv_pmos w=2.40u l=0.45u ng=2
.ENDS
