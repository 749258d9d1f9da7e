* device with no subckt around it
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
