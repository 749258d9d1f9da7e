* MIM capacitor of 1.2996 um2, under the MIM.f area
.subckt crawl_bsinv_1 A Y VDD VSS VBH VBL
XCB Y A cap_cmim w=1.14u l=1.14u
.ends crawl_bsinv_1
