* hvx_nand3_1: Y = !(A & B & C). Parallel pull-up at the inverter's PMOS width.
.SUBCKT hvx_nand3_1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 n1 B n2 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN2 n2 C VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP2 Y C VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
