* written for tests/test_charz_numerics.py: tie netlist whose extraction lost the pull-up of HI
.subckt case_tie_no_pmos HI LO VDD VSS
X1 LO HI VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
Cw0 HI VDD 1.21e-16
Cw1 HI VSS 8.4e-17
Cw2 LO VSS 1.37e-16
Cw3 LO VDD 7.9e-17
Cw4 HI LO 6.1e-17
Cw5 VDD VSS 1.52e-16
.ends case_tie_no_pmos
