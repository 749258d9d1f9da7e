* crawl_inv_1: Y = !A
* crawl-place: rlimit 100000
.subckt crawl_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends crawl_inv_1
