* MIM capacitor in a cell other than the bootstrapped inverter
.subckt crawl_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XCB Y A cap_cmim w=3.4u l=7u
.ends crawl_inv_1
