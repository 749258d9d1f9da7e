* placer case: 4:1 multiplexer, X = A[S1 S0], fourteen fingers a row
* crawl-place: rlimit 120000000
.subckt mux4 A0 A1 A2 A3 S0 S1 X VDD VSS
XMN0 s0n S0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN1 s1n S1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN2 a A0 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN3 u s0n a VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN4 b A1 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN5 u S0 b VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN6 c A2 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN7 v s0n c VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN8 d A3 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN9 v S0 d VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN10 X u e VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN11 X S1 e VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN12 e v VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN13 e s1n VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP0 s0n S0 VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP1 s1n S1 VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP2 f A0 VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP3 f s0n VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP4 u A1 f VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP5 u S0 f VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP6 g A2 VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP7 g s0n VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP8 v A3 g VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP9 v S0 g VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP10 h u VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP11 X S1 h VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP12 k v VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP13 X s1n k VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends mux4
