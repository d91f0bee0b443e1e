* shade33_dlat_1 : D latch, transparent while GATE is high
.SUBCKT shade33_dlat_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN0 gate_n GATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 gate_n GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN1 D GATE store VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP1 D gate_n store VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN2 store_n store VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP2 store_n store VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN3 store store_n stack_n VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN4 stack_n gate_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP3 store store_n stack_p VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP4 stack_p GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN5 Q store_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP5 Q store_n VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
