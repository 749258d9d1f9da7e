* placer case: an NMOS folded into six fingers, as many as the enumerator takes
.subckt six_fingers A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=6u l=0.6u ng=6
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends six_fingers
