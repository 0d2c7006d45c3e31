* hvx_tielo: LO = 0, no gate on the pin.
.SUBCKT hvx_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP0 n1 n1 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN0 LO n1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
.ENDS
