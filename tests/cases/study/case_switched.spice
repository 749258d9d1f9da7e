* written for tests/test_study.py: a buffer of two switches and a capacitor, with a resistor of known value across the supply
* The switches turn over where A crosses half of the parameter vdd, which the deck sets. Each
* switch's off resistance is 1e12 times its on resistance, the largest ratio that ngspice advises.
.subckt case_switched A X VDD VSS
s_up VDD X A VSS up
s_down X VSS VSS A down
c_out X VSS 10f
r_leak VDD VSS 1e12
.model up sw vt={vdd/2} vh=0 ron=100k roff=1e17
.model down sw vt={-vdd/2} vh=0 ron=100k roff=1e17
.ends case_switched
