* crawl_dly4_1: X = A, four stages
* crawl-place: rlimit 2000000
.subckt crawl_dly4_1 A X VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMP0 n1 A VDD VDD sg13_hv_pmos w=0.32u l=0.5u ng=1
XMN1 n2 n1 VSS VSS sg13_hv_nmos w=0.32u l=2.4u ng=1
XMP1 n2 n1 VDD VDD sg13_hv_pmos w=0.64u l=2.4u ng=1
XMN2 n3 n2 VSS VSS sg13_hv_nmos w=0.32u l=2.4u ng=1
XMP2 n3 n2 VDD VDD sg13_hv_pmos w=0.64u l=2.4u ng=1
XMN3 X n3 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP3 X n3 VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends crawl_dly4_1
