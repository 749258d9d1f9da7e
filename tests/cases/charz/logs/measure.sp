* written for tests/test_charz_numerics.py: delay of a thick-oxide inverter at tt, d2_0 never triggers
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3
.option method=trap reltol=1e-5 trtol=1

.subckt inverter A Y VDD VSS
xn Y A VSS VSS sg13_hv_nmos w=0.8u l=0.6u
xp Y A VDD VDD sg13_hv_pmos w=1.6u l=0.5u
.ends inverter

v_vdd_0 p0_vdd 0 {vdd}
v_vss_0 p0_vss 0 0
v_a_0 p0_a 0 pwl(0 0 0.1n 0 0.2n {vdd})
x_0 p0_a p0_y p0_vdd p0_vss inverter
c_0 p0_y 0 10f

.meas tran d1_0 trig v(p0_a) val=1.65 rise=1 targ v(p0_y) val=1.65 fall=1
.meas tran s1_0 trig v(p0_y) val=2.64 fall=1 targ v(p0_y) val=0.66 fall=1
.meas tran d2_0 trig v(p0_a) val=1.65 fall=1 targ v(p0_y) val=1.65 rise=1
.tran 1p 2n
.end
