* hvx_fill_2: no devices (ties and row background only).
.SUBCKT hvx_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
