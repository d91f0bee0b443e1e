* shade33_tielo : constant 0 through an NMOS whose gate a diode-connected PMOS holds high
.SUBCKT shade33_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO hold VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 hold hold VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
