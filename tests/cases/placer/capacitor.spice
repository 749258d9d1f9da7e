* placer case: an inverter with a boost capacitor, which the placer leaves to the wiring script
.subckt capacitor A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XCB Y VDD cap_cmim w=5.0e-6 l=5.0e-6
.ends capacitor
