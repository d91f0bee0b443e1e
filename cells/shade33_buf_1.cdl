* shade33_buf_1 : buffer, X = A
.SUBCKT shade33_buf_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 a_n A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 a_n A VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN1 X a_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP1 X a_n VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
