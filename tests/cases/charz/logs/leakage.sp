* written for tests/test_charz_numerics.py: leakage of a thick-oxide inverter at tt, A low and A high
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3
.option abstol=1e-16 gmin=1e-12

.subckt inverter A Y VDD VSS
xn Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u
xp Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u
.ends inverter

v_vdd_0 p0_vdd 0 {vdd}
v_vss_0 p0_vss 0 0
v_a_0 p0_a 0 0
x_0 p0_a p0_y p0_vdd p0_vss inverter
v_vdd_1 p1_vdd 0 {vdd}
v_vss_1 p1_vss 0 0
v_a_1 p1_a 0 {vdd}
x_1 p1_a p1_y p1_vdd p1_vss inverter

.control
set numdgt=12
op
print i(v_vdd_0)
print i(v_vss_0)
print i(v_a_0)
print v(p0_y)
print i(v_vdd_1)
print i(v_vss_1)
print i(v_a_1)
print v(p1_y)
.endc
.end
