* ----------------------------------------------------------------------------
* tiny_latch.cdl : dynamic D latch for the hand-worked defect study
* ----------------------------------------------------------------------------
* The GATE inverter is four times wider than the others so that it wins every
* fight on gate_n, which keeps the hand analysis of its bridges clear.
.SUBCKT tiny_latch Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN0 gate_n GATE VSS VSS sg13_hv_nmos w=2.96u l=0.45u ng=1 m=1
MP0 gate_n GATE VDD VDD sg13_hv_pmos w=5.92u l=0.45u ng=1 m=1
MN1 d_n D VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP1 d_n D VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN2 store GATE d_n VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP2 store gate_n d_n VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN3 Q store VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP3 Q store VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
