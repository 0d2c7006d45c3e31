* hvx_xor2_1: X = A ^ B, as NOR2 (n1 = !(A | B)) into AOI21 (X = !((A & B) | n1)).
.SUBCKT hvx_xor2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 n1 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 n2 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 n1 B n2 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN2 X A n3 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN3 n3 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN4 X n1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP2 n4 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP3 n4 B VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP4 X n1 n4 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
