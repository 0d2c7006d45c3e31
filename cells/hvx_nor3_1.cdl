* hvx_nor3_1: Y = !(A | B | C). One series pull-up chain: folding it needs three gate nets
* stacked in the gap between the strips, which the router cannot fit (see README).
.SUBCKT hvx_nor3_1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN2 Y C VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP1 n2 B n1 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP2 Y C n2 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
