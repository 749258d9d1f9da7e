* placer case: D flip-flop on the rising clock edge, twelve fingers a row
* crawl-place: rlimit 100000000
.subckt flip_flop D CLK Q VDD VSS
XMN0 cn CLK VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN1 c cn VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN2 a D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN3 m cn a VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN4 mf m VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN5 b mf VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN6 m c b VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN7 s c mf VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN8 sf s VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN9 d sf VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN10 s cn d VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN11 Q s VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP0 cn CLK VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP1 c cn VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP2 e D VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP3 m c e VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP4 mf m VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP5 f mf VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP6 m cn f VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP7 s cn mf VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP8 sf s VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP9 g sf VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP10 s c g VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP11 Q s VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends flip_flop
