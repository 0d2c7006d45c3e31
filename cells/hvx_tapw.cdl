* hvx_tapw: no devices (ties and row background only).
.SUBCKT hvx_tapw VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
