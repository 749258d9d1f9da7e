* placer case: two inverting stages with long gates and unequal widths
.subckt delay_pair A X VDD VSS
XMN1 mid A VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMP1 mid A VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
XMN2 X mid VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP2 X mid VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends delay_pair
