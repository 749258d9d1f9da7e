* MIM capacitor line with a stray word after its parameters
.subckt crawl_bsinv_1 A Y VDD VSS VBH VBL
XCB Y A cap_cmim w=3.4u l=7u top
.ends crawl_bsinv_1
