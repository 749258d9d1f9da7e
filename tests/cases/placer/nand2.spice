* placer case: two-input NAND
.subckt nand2 A B Y VDD VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN2 Y B n1 VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP2 Y B VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
.ends nand2
