* NMOS whose finger count is not a whole number
.subckt bad_fingers A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1.5
.ends bad_fingers
