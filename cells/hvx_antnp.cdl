* hvx_antnp: diodes from A to both rails.
.SUBCKT hvx_antnp A VDD VSS
*.PININFO A:I VDD:B VSS:B
D0 VSS A dantenna w=0.60u l=1.00u
D1 A VDD dpantenna w=1.20u l=1.00u
.ENDS
