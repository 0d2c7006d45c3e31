* hvx_case_einvp: a clocked inverter with its own enable inverter: Z = !A while TE = 1, floating while TE = 0.
* Its N and P clock gates share a split column, and it routes only with the detour pass
* (gate contacts on risers, trunks beyond contacts): tests/test_detours.py.
.SUBCKT hvx_case_einvp Z A TE VDD VSS
*.PININFO A:I TE:I Z:O VDD:B VSS:B
MN0 teb TE VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 teb TE VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MN1 y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN2 Z TE y VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP1 x A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP2 Z teb x VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
