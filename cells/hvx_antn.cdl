* hvx_antn: reverse-biased N+/substrate diode on pin DIODE.
.SUBCKT hvx_antn DIODE VDD VSS
*.PININFO DIODE:I VDD:B VSS:B
D0 VSS DIODE dantenna w=0.60u l=1.00u
.ENDS
