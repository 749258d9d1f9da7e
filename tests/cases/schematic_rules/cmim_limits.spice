* MIM capacitors at the kit's limits in the bootstrapped inverter
.subckt crawl_bsinv_1 A Y VDD VSS VBH VBL
XMN Y A VBL VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XCNARROW Y A cap_cmim w=1.14u l=1.145u
XCLARGE Y A cap_cmim w=75u l=75u
.ends crawl_bsinv_1
