* PMOS 5 nm past the 10 um gate length that the hv model covers
.subckt pmos_too_long A Y VDD
XMP Y A VDD VDD sg13_hv_pmos w=0.3u l=10.005u ng=1
.ends pmos_too_long
