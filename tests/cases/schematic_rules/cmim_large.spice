* MIM capacitor of 5625.75 um2, over the MIM.g area
.subckt crawl_bsinv_1 A Y VDD VSS VBH VBL
XCB Y A cap_cmim w=75u l=75.01u
.ends crawl_bsinv_1
