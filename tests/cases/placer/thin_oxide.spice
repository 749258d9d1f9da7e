* placer case: a thin-oxide transistor, which the placer refuses
.subckt thin_oxide A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
.ends thin_oxide
