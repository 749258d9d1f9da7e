* NMOS without l
.subckt missing_length A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u ng=1
.ends missing_length
