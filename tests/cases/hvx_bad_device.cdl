* A device the library does not use (a 1.2 V NMOS) on line 4.
.SUBCKT hvx_bad_device A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.45u ng=1
.ENDS
