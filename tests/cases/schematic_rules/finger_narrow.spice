* NMOS with two fingers 5 nm under the 0.3 um that the hv model covers
.subckt finger_narrow A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.59u l=0.6u ng=2
.ends finger_narrow
