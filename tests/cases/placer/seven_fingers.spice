* placer case: an NMOS folded into seven fingers, one more than the enumerator takes
.subckt seven_fingers A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=7u l=0.6u ng=7
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends seven_fingers
