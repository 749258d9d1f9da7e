* crawl_buf_1: X = A
* crawl-place: rlimit 100000
.subckt crawl_buf_1 A X VDD VSS
XMN0 mid A VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMP0 mid A VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1
XMN1 X mid VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP1 X mid VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends crawl_buf_1
