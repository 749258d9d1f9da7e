* capacitor element in a transistor-only cell
.subckt other_element A VSS
XMN A A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
C1 A VSS 10f
.ends other_element
