* hvx_case_diode_4x: planted. The diode of hvx_case_diode_1x with both sides doubled (4x area).
.SUBCKT hvx_case_diode_4x DIODE VDD VSS
*.PININFO DIODE:I VDD:B VSS:B
D0 VSS DIODE dantenna w=1.20u l=2.00u
.ENDS
