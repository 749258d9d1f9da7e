* placer case: two-high stacks with 2 um gates, as in a delay stage
.subckt long_gates A X VDD VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMN2 X A n1 VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMP1 p1 A VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
XMP2 X A p1 VDD sg13_hv_pmos w=0.5u l=2u ng=1
.ends long_gates
