* An inverter that its cell source squeezes into 2 sites: it cannot be placed and routed.
.SUBCKT hvx_bad_nofit A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
.ENDS
