* PMOS whose short length is on a continuation line
.subckt continuation_short A Y VDD
XMP Y A VDD VDD sg13_hv_pmos w=1.6u
+ l=0.495u ng=1
.ends continuation_short
