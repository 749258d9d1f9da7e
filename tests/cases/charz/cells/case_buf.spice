* written for tests/test_charz_numerics.py: two-stage buffer netlist in the form that signoff extract writes
.subckt case_buf A X VDD VSS
X0 mid A VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u pre_layout=0
X1 mid A VDD VDD sg13_hv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.5u pre_layout=0
X2 X mid VSS VSS sg13_hv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.6u pre_layout=0
X3 X mid VDD VDD sg13_hv_pmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.5u pre_layout=0
Cw0 A VSS 2.84e-16
Cw1 A VDD 2.1e-16
Cw2 mid VSS 1.9e-16
Cw3 mid VDD 1.6e-16
Cw4 A mid 5.2e-17
Cw5 mid X 1.47e-16
Cw6 X VSS 1.78e-16
Cw7 X VDD 8.8e-17
.ends case_buf
