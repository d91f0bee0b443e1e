* shade33_tiehi : constant 1 through a PMOS whose gate a diode-connected NMOS holds low
.SUBCKT shade33_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 hold hold VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 L_HI hold VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
