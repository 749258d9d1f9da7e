* MIM capacitor line with a plate net missing
.subckt crawl_bsinv_1 A Y VDD VSS VBH VBL
XCB Y cap_cmim w=3.4u l=7u
.ends crawl_bsinv_1
