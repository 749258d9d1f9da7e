* placer case: a transistor line cut short
.subckt garbled A Y VDD VSS
XMN Y A VSS
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends garbled
