* crawl_bsinv_1: Y = !A, bootstrapped, with Y on the window VBL to VBH
* crawl-place: rlimit 200000000
* The whole cell does not decide within the rlimit, so the placer takes it in three parts, the
* input inverter with the pre-driver's switches and keepers, the pre-driver's output pair, then
* the output stage.
* crawl-place: part input MNIN MPIN MP1_PRE MN1_PRE MP2_PRE MN2_PRE MPH_PRE MNH_PRE
* crawl-place: part predriver MPD_PRE MND_PRE
* crawl-place: part output MP1 MN1 MP2 MN2 MPD MND MPH MNH
* Each MIM lies along the row with its 3.4 um side across it, which is l as the extraction reads it.
.subckt crawl_bsinv_1 A Y VDD VSS VBH VBL

* Input inverter on the window
XMNIN inverted A VBL VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMPIN inverted A VBH VDD sg13_hv_pmos w=2.0u l=0.5u ng=1

* Pre-driver stage: boosted by inverted, switched by A, drives the boost capacitors
XCBP_PRE pre_np inverted cap_cmim w=28u l=3.4u
XCBN_PRE pre_nn inverted cap_cmim w=28u l=3.4u
XMP1_PRE pre_np pre_nb VBH VDD sg13_hv_pmos w=1.0u l=0.5u ng=1
XMN1_PRE pre_nn pre_nb VBL VSS sg13_hv_nmos w=1.0u l=0.6u ng=1
XMP2_PRE pre_nb A pre_np VDD sg13_hv_pmos w=0.3u l=0.5u ng=1
XMN2_PRE pre_nb A pre_nn VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMPD_PRE drive pre_nb VBH VDD sg13_hv_pmos w=15.0u l=0.5u ng=8
XMND_PRE drive pre_nb VBL VSS sg13_hv_nmos w=2.0u l=0.6u ng=2
XMPH_PRE pre_np VBL VBH VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMNH_PRE pre_nn VBH VBL VSS sg13_hv_nmos w=0.3u l=10u ng=1

* Output stage: boosted by drive, switched by pre_nb
XCBP np drive cap_cmim w=60u l=3.4u
XCBN nn drive cap_cmim w=60u l=3.4u
XMP1 np nb VBH VDD sg13_hv_pmos w=0.6u l=0.5u ng=1
XMN1 nn nb VBL VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMP2 nb pre_nb np VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
XMN2 nb pre_nb nn VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMPD Y nb VBH VDD sg13_hv_pmos w=1.0u l=0.5u ng=1
XMND Y nb VBL VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XMPH np VBL VBH VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMNH nn VBH VBL VSS sg13_hv_nmos w=0.3u l=10u ng=1
.ends crawl_bsinv_1
