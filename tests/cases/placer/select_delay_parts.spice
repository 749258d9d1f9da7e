* placer case: the 2-bit select over a delay chain, placed in two parts
* crawl-place: rlimit 200000000
* crawl-place: part chain MC1N MC2N MC3N MC4N MC5N MC6N MC1P MC2P MC3P MC4P MC5P MC6P
* crawl-place: part select MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 MN8 MN9 MN10 MN11 MN12 MN13 MP0 MP1 MP2 MP3 MP4 MP5 MP6 MP7 MP8 MP9 MP10 MP11 MP12 MP13
.subckt select_delay_parts A S0 S1 X VDD VSS
XMC1N n1 A VSS VSS sg13_hv_nmos w=0.32u l=2.4u ng=1
XMC2N n2 n1 VSS VSS sg13_hv_nmos w=0.32u l=2.4u ng=1
XMC3N n3 n2 VSS VSS sg13_hv_nmos w=0.32u l=2.4u ng=1
XMC4N n4 n3 VSS VSS sg13_hv_nmos w=0.32u l=2.4u ng=1
XMC5N n5 n4 VSS VSS sg13_hv_nmos w=0.32u l=2.4u ng=1
XMC6N n6 n5 VSS VSS sg13_hv_nmos w=0.32u l=2.4u ng=1
XMN0 s0n S0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN1 s1n S1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMN2 a A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN3 u s0n a VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN4 b n2 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN5 u S0 b VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN6 c n4 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN7 v s0n c VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN8 d n6 VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN9 v S0 d VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN10 X u e VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN11 X S1 e VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN12 e v VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMN13 e s1n VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMC1P n1 A VDD VDD sg13_hv_pmos w=0.64u l=2.4u ng=1
XMC2P n2 n1 VDD VDD sg13_hv_pmos w=0.64u l=2.4u ng=1
XMC3P n3 n2 VDD VDD sg13_hv_pmos w=0.64u l=2.4u ng=1
XMC4P n4 n3 VDD VDD sg13_hv_pmos w=0.64u l=2.4u ng=1
XMC5P n5 n4 VDD VDD sg13_hv_pmos w=0.64u l=2.4u ng=1
XMC6P n6 n5 VDD VDD sg13_hv_pmos w=0.64u l=2.4u ng=1
XMP0 s0n S0 VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP1 s1n S1 VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
XMP2 f A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP3 f s0n VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP4 u n2 f VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP5 u S0 f VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP6 g n4 VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP7 g s0n VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP8 v n6 g VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP9 v S0 g VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP10 h u VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP11 X S1 h VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP12 k v VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMP13 X s1n k VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends select_delay_parts
