* hvx_decap_32: MOS capacitors, NMOS gate on VDD, PMOS gate on VSS.
.SUBCKT hvx_decap_32 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_hv_nmos w=4.80u l=1.45u ng=8
MP0 VDD VSS VDD VDD sg13_hv_pmos w=9.60u l=1.45u ng=8
.ENDS
