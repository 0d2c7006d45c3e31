* hvx_decap_16: MOS capacitors, NMOS gate on VDD, PMOS gate on VSS.
.SUBCKT hvx_decap_16 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_hv_nmos w=2.40u l=1.40u ng=4
MP0 VDD VSS VDD VDD sg13_hv_pmos w=4.80u l=1.40u ng=4
.ENDS
