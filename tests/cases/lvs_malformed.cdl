* Planted LVS case: hvx_inv_1 with a malformed CDL (the .ENDS is missing and line 5 is not
* a device card), so the kit's LVS cannot read the netlist and must reach no verdict.
.SUBCKT hvx_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 (
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
