* MIM capacitor 5 nm under the MIM.a width along l
.subckt crawl_bsinv_1 A Y VDD VSS VBH VBL
XCB Y A cap_cmim w=3.4u l=1.135u
.ends crawl_bsinv_1
