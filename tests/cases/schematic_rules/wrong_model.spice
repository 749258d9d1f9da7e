* thin-oxide NMOS
.subckt wrong_model A Y VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.8u l=0.6u ng=1
.ends wrong_model
