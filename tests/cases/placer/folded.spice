* placer case: an inverter wider than both rows, folded into two fingers a row
.subckt folded A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=3.2u l=0.5u ng=1
.ends folded
