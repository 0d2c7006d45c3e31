* hvx_fill_16: no devices (ties and row background only).
.SUBCKT hvx_fill_16 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
