* written for tests/test_charz_sequential.py: the schematic of crawl_dff_1 under another name, as a stand-in for its extracted netlist
.subckt case_dff CLK D Q VDD VSS
XMN0 cn CLK VSS VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN1 c cn VSS VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN2 a D VSS VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN3 m cn a VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN4 mf m VSS VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN5 e mf VSS VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN6 m c e VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN7 s c mf VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN8 sf s VSS VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN9 g sf VSS VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN10 s cn g VSS sg13_hv_nmos w=0.32u l=0.6u ng=1
XMN11 Q sf VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMP0 cn CLK VDD VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP1 c cn VDD VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP2 b D VDD VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP3 m c b VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP4 mf m VDD VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP5 f mf VDD VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP6 m cn f VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP7 s cn mf VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP8 sf s VDD VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP9 h sf VDD VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP10 s c h VDD sg13_hv_pmos w=0.48u l=0.5u ng=1
XMP11 Q sf VDD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
.ends case_dff
