* ----------------------------------------------------------------------------
* tmr_standin.cdl : triplicated D latch with a majority voter
* ----------------------------------------------------------------------------
* Stands in for a triple modular redundant latch in the defect study.
* Three copies of shade33_dlat_1 vote on Q.
.SUBCKT tmr_standin Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B

* copy a
MN0_a gate_n_a GATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0_a gate_n_a GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN1_a D GATE store_a VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP1_a D gate_n_a store_a VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN2_a store_n_a store_a VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP2_a store_n_a store_a VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN3_a store_a store_n_a stack_n_a VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN4_a stack_n_a gate_n_a VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP3_a store_a store_n_a stack_p_a VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP4_a stack_p_a GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN5_a q_a store_n_a VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP5_a q_a store_n_a VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1

* copy b
MN0_b gate_n_b GATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0_b gate_n_b GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN1_b D GATE store_b VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP1_b D gate_n_b store_b VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN2_b store_n_b store_b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP2_b store_n_b store_b VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN3_b store_b store_n_b stack_n_b VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN4_b stack_n_b gate_n_b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP3_b store_b store_n_b stack_p_b VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP4_b stack_p_b GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN5_b q_b store_n_b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP5_b q_b store_n_b VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1

* copy c
MN0_c gate_n_c GATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0_c gate_n_c GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN1_c D GATE store_c VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP1_c D gate_n_c store_c VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN2_c store_n_c store_c VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP2_c store_n_c store_c VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN3_c store_c store_n_c stack_n_c VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN4_c stack_n_c gate_n_c VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP3_c store_c store_n_c stack_p_c VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP4_c stack_p_c GATE VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MN5_c q_c store_n_c VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP5_c q_c store_n_c VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1

* majority voter
MN6 maj_n q_a vote_n VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN7 vote_n q_b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN8 maj_n q_a vote_nc VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN9 maj_n q_b vote_nc VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN10 vote_nc q_c VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP6 maj_n q_a vote_p VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP7 vote_p q_b VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP8 maj_n q_a vote_pc VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP9 maj_n q_b vote_pc VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
MP10 vote_pc q_c VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1

* output inverter
MN11 Q maj_n VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP11 Q maj_n VDD VDD sg13_hv_pmos w=1.48u l=0.45u ng=1 m=1
.ENDS
