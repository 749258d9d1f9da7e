* NMOS 5 nm past the 10 um gate length that the hv model covers
.subckt nmos_too_long A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.3u l=10.005u ng=1
.ends nmos_too_long
