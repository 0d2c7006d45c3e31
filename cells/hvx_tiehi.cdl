* hvx_tiehi: HI = 1, no gate on the pin.
.SUBCKT hvx_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 n1 n1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 HI n1 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
