* crawl_tap_1: NWell tie to VDD and substrate tie to VSS
.subckt crawl_tap_1 VDD VSS
.ends crawl_tap_1
