* hvx_xnor2_1: Y = !(A ^ B), as NAND2 (n1 = !(A & B)) into OAI21 (Y = !((A | B) & n1)).
.SUBCKT hvx_xnor2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n1 A n2 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 n2 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 n1 B VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN2 Y n1 n3 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN3 n3 A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN4 n3 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP2 Y n1 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP3 Y B n4 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP4 n4 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
