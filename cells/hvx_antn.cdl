* hvx_antn: reverse-biased N+/substrate diode on A.
.SUBCKT hvx_antn A VDD VSS
*.PININFO A:I VDD:B VSS:B
D0 VSS A dantenna w=0.60u l=1.00u
.ENDS
