* placer case: an NMOS exactly as wide as its row, and a PMOS 10 nm wider than its row
.subckt widest A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.08u l=0.6u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.93u l=0.5u ng=1
.ends widest
