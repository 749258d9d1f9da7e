* placer case: a gate length of an odd number of grid steps, whose centre line is off the grid
.subckt odd_length A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.605u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends odd_length
