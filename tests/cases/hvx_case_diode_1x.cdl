* hvx_case_diode_1x: planted. One antenna diode, 0.6 x 1.0 um.
.SUBCKT hvx_case_diode_1x DIODE VDD VSS
*.PININFO DIODE:I VDD:B VSS:B
D0 VSS DIODE dantenna w=0.60u l=1.00u
.ENDS
