* crawl_fill_1: one site of wells and rails
.subckt crawl_fill_1 VDD VSS
.ends crawl_fill_1
