* case_window_chain: two inverters on the window VBL to VBH, for tests/test_charz_window.py
.subckt case_window_chain A Y VDD VSS VBH VBL
XMN1 mid A VBL VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP1 mid A VBH VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XMN2 Y mid VBL VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP2 Y mid VBH VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
.ends case_window_chain
