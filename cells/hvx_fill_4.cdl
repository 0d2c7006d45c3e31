* hvx_fill_4: no devices (ties and row background only).
.SUBCKT hvx_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
