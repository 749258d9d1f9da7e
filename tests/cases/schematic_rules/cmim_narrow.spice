* MIM capacitor 5 nm under the MIM.a width
.subckt crawl_bsinv_1 A Y VDD VSS VBH VBL
XCB Y A cap_cmim w=1.135u l=7u
.ends crawl_bsinv_1
