* device line with a net missing
.subckt garbled_device A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP Y A VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends garbled_device
