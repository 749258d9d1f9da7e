* placer case: D latch, transparent while G is high, nine fingers a row
* crawl-place: rlimit 20000000
.subckt latch D G Q VDD VSS
XMN0 dn D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN1 gn G VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN2 g gn VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN3 a dn VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN4 m g a VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN5 f m VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN6 b f VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN7 m gn b VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN8 Q m VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP0 dn D VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP1 gn G VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP2 g gn VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP3 c dn VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP4 m gn c VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP5 f m VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP6 e f VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP7 m g e VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP8 Q m VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends latch
