* hvx_decap_4: MOS capacitors, NMOS gate on VDD, PMOS gate on VSS.
.SUBCKT hvx_decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_hv_nmos w=0.60u l=1.00u ng=1
MP0 VDD VSS VDD VDD sg13_hv_pmos w=1.20u l=1.00u ng=1
.ENDS
