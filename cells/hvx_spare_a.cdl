* hvx_spare_a: Y1 = INV, Y2 = NAND2, Y3 = AOI21, every input tied to the cell's own tie-low (lo).
.SUBCKT hvx_spare_a Y1 Y2 Y3 VDD VSS
*.PININFO Y1:O Y2:O Y3:O VDD:B VSS:B
* tie-low
MPT t t VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MNT lo t VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
* inverter
MN0 Y1 lo VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP0 Y1 lo VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
* nand2
MN1 Y2 lo n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN2 n1 lo VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP1 Y2 lo VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP2 Y2 lo VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
* aoi21
MN3 Y3 lo n2 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN4 n2 lo VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MN5 Y3 lo VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
MP3 n3 lo VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP4 n3 lo VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
MP5 Y3 lo n3 VDD sg13_hv_pmos w=1.20u l=0.45u ng=1
.ENDS
