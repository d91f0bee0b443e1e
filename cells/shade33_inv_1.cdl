* shade33_inv_1 : inverter, Y = !A
.SUBCKT shade33_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
