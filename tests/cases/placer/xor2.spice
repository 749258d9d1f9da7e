* placer case: 2-input XOR from a NOR and an AND-OR-invert, five fingers a row
* crawl-place: rlimit 2000000
.subckt xor2 A B Y VDD VSS
XMN1 n A VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN2 n B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN3 m A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN4 Y B m VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN5 Y n VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP1 p A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP2 n B p VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP3 q A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP4 q B VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP5 Y n q VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends xor2
