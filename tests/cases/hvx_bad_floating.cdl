* The gate net 'x' of MN1 (line 6) is neither a pin nor driven.
.SUBCKT hvx_bad_floating A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN1 Y x VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
.ENDS
