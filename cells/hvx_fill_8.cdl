* hvx_fill_8: no devices (ties and row background only).
.SUBCKT hvx_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
