* hvx_antnp: diodes from DIODE to both rails.
.SUBCKT hvx_antnp DIODE VDD VSS
*.PININFO DIODE:I VDD:B VSS:B
D0 VSS DIODE dantenna w=0.60u l=1.00u
D1 DIODE VDD dpantenna w=1.20u l=1.00u
.ENDS
