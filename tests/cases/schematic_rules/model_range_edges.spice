* Transistors on each bound of the hv models' range
.subckt model_range_edges A Y VDD VSS
XMNLONG Y A VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMPLONG Y A VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMNNARROW Y A VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=2
XMPWIDE Y A VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2
.ends model_range_edges
