* PMOS with one finger 5 nm past the 10 um that the hv model covers
.subckt finger_wide A Y VDD
XMP Y A VDD VDD sg13_hv_pmos w=10.005u l=0.5u ng=1
.ends finger_wide
