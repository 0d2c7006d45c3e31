* Planted LVS case: a netlist for a cell hvx_inv_9 that the layout (hvx_inv_1.gds) does not
* hold; LVS run with --topcell=hvx_inv_9 must reach no verdict.
.SUBCKT hvx_inv_9 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
