* hvx_case_leak3p: planted. A 3.63 Tohm path between the rails (true standby power 3.3^2 /
* 3.63e12 = 3.00 pW), reached, as in an extracted netlist, through milliohm rail wiring; and a
* thick-oxide NMOS with every terminal on VSS but its gate on VDD (no DC path).
.SUBCKT hvx_case_leak3p VDD VSS
Rext_1 VDD VDD__0_Metal1 0.2475
Rext_2 VDD__0_Metal1 VDD__1_Metal1 0.00125
Rext_3 VSS VSS__0_Metal1 0.5866
Rext_4 VSS__0_Metal1 VSS__1_Metal1 0.0031
Rleak VDD__1_Metal1 VSS__1_Metal1 3.63e12
X_1 VSS__1_Metal1 VDD__1_Metal1 VSS__1_Metal1 VSS sg13_hv_nmos w=6e-07 l=4.5e-07 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
Cext_1 VDD VSS 0.0686532f
.ENDS hvx_case_leak3p
