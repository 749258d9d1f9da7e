* placer case: an NMOS gate 10 nm under the least length
.subckt short_gate A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.59u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends short_gate
