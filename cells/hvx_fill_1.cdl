* hvx_fill_1: no devices (ties and row background only).
.SUBCKT hvx_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
