* hvx_decap_8: MOS capacitors, NMOS gate on VDD, PMOS gate on VSS.
.SUBCKT hvx_decap_8 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_hv_nmos w=1.20u l=1.25u ng=2
MP0 VDD VSS VDD VDD sg13_hv_pmos w=2.40u l=1.25u ng=2
.ENDS
