* placer case: a buffer placed in two parts, one for each inverter
* crawl-place: part input MN1 MP1
* crawl-place: part output MN2 MP2
.subckt buffer_parts A X VDD VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMP1 n1 A VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMN2 X n1 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP2 X n1 VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends buffer_parts
