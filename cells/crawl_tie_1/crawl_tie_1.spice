* crawl_tie_1: HI = 1, LO = 0
* crawl-place: rlimit 100000
.subckt crawl_tie_1 HI LO VDD VSS
XMP HI LO VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1
XMN LO HI VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
.ends crawl_tie_1
