* placer case: 2:1 multiplexer, X = S ? A1 : A0, six fingers a row
* crawl-place: rlimit 2000000
.subckt mux2 A0 A1 S X VDD VSS
XMN0 sn S VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN1 m0 A0 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN2 y sn m0 VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN3 m1 A1 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN4 y S m1 VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN5 X y VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP0 sn S VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP1 p A0 VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP2 p sn VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP3 y A1 p VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP4 y S p VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP5 X y VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends mux2
