* NMOS 5 nm below its rated length
.subckt nmos_short A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.595u ng=1
.ends nmos_short
