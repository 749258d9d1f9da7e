* PMOS at its rated length
.subckt pmos_rated A Y VDD
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends pmos_rated
