* written for tests/test_charz_cells.py: inverter netlist for a function that ends too early
.subckt case_garbled_function A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u
X1 Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u
Cw0 A VSS 2.8e-16
.ends case_garbled_function
