* case_window_no_window: the window inverter without its window entry, for tests/test_charz_window.py
.subckt case_window_no_window A Y VDD VSS VBH VBL
XMN Y A VBL VSS sg13_hv_nmos w=0.8u l=0.6u ng=1
XMP Y A VBH VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
XC boost Y cap_cmim
+ w=3.4u l=7u
XMH boost VBL VBH VDD sg13_hv_pmos w=0.3u l=10u ng=1
.ends case_window_no_window
