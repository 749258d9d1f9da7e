* PMOS 5 nm below its rated length
.subckt pmos_short A Y VDD
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.495u ng=1
.ends pmos_short
