* Planted LVS case: hvx_inv_1 with its NMOS drawn at twice the width of the layout: a real
* mismatch, which the kit's LVS must report as FAIL (not as an error).
.SUBCKT hvx_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
