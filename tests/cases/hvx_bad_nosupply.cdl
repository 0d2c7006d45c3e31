* No VSS pin on the .SUBCKT line (line 2).
.SUBCKT hvx_bad_nosupply A Y VDD
*.PININFO A:I Y:O VDD:B
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
.ENDS
