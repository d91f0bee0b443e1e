* shade33_nand2_1 : two-input NAND, Y = !(A & B)
.SUBCKT shade33_nand2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN1 n1 B VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
