* written for tests/test_charz_cells.py: tap netlist that holds a thick-oxide NMOS
.subckt case_tap_device VDD VSS
X0 VSS VSS VSS VSS sg13_hv_nmos w=0.8u l=0.6u
Cw0 VDD VSS 1.3e-16
.ends case_tap_device
