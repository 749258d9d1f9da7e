* one rated NMOS length written five ways
.subckt length_spellings A Y VSS
XM1 Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u
XM2 Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6um
XM3 Y A VSS VSS sg13_hv_nmos w=0.8u l=600n
XM4 Y A VSS VSS sg13_hv_nmos w=800n l=6e-7
XM5 Y A VSS VSS SG13_HV_NMOS W = 0.8U L = 0.6U
.ends length_spellings
