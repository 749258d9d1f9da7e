* placer case: AND-OR-invert, Y = !(A & B | C)
.subckt aoi21 A B C Y VDD VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN2 Y B n1 VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN3 Y C VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMP1 p1 A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP2 p1 B VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP3 Y C p1 VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends aoi21
