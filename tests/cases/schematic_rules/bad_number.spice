* NMOS with a length that is not a number
.subckt bad_number A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6x ng=1
.ends bad_number
