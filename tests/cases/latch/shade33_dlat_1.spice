* shade33_dlat_1, pre-layout netlist written by the project from cells/shade33_dlat_1.cdl
* No extraction: the kit's models estimate the diffusions (pre_layout=1) and no wire capacitance is present.
* It stands in for build/extracted/shade33_dlat_1.spice in unit tests and until the layout exists.
.subckt shade33_dlat_1 Q D GATE VDD VSS
X0 gate_n GATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
X1 gate_n GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
X2 D GATE store VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
X3 D gate_n store VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
X4 store_n store VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
X5 store_n store VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
X6 store store_n stack_n VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
X7 stack_n gate_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
X8 store store_n stack_p VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
X9 stack_p GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
X10 Q store_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
X11 Q store_n VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ends shade33_dlat_1
