* hvx_tapnp: no devices (ties and row background only).
.SUBCKT hvx_tapnp VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
