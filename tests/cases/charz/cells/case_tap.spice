* written for tests/test_charz_cells.py: tap netlist with a wiring capacitance and no device
.subckt case_tap VDD VSS
Cw0 VDD VSS 1.3e-16
.ends case_tap
