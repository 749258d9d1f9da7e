* NMOS whose length lost its scale suffix, 0.6 m to SPICE
.subckt no_scale A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6 ng=1
.ends no_scale
