* NMOS at its rated length
.subckt nmos_rated A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
.ends nmos_rated
