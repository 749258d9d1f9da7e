* written for tests/test_charz_sequential.py: two setup trials of case_dff at tt, D rising 0.5 ns before the clock and 0.5 ns after it, where Q never switches
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/case_dff.spice
.temp 25
.param vdd=3.3
.option method=gear reltol=1e-3 trtol=0.15

v_vdd_0 p0_vdd 0 {vdd}
v_vss_0 p0_vss 0 0
v_clk_0 p0_clk 0 pwl(0 0 1 0)
v_d_0 p0_d 0 pwl(0 0 1 0)
x_0 p0_clk p0_d p0_q p0_vdd p0_vss case_dff
c_0 p0_q 0 1f
.control
alter @v_clk_0[pwl] = [ 0 0 1e-10 0 1.33333333e-10 3.3 2.1e-09 3.3 2.13333333e-09 0 4.61666667e-09 0 4.65e-09 3.3 ]
alter @v_d_0[pwl] = [ 0 0 4.11666667e-09 0 4.15e-09 3.3 ]
alter c_0 = 1e-15
tran 0.04n 8.65865n 0 0.4n
meas tran t0_delay trig v(p0_clk) val=1.65 td=4.61667n rise=1 targ v(p0_q) val=1.65 td=4.61667n cross=last
meas tran t0_level find v(p0_q) at=8.65n
destroy all
alter @v_clk_0[pwl] = [ 0 0 1e-10 0 1.33333333e-10 3.3 2.1e-09 3.3 2.13333333e-09 0 4.11666667e-09 0 4.15e-09 3.3 ]
alter @v_d_0[pwl] = [ 0 0 4.61666667e-09 0 4.65e-09 3.3 ]
alter c_0 = 1e-15
tran 0.04n 8.65865n 0 0.4n
meas tran t1_delay trig v(p0_clk) val=1.65 td=4.11667n rise=1 targ v(p0_q) val=1.65 td=4.11667n cross=last
meas tran t1_level find v(p0_q) at=8.65n
destroy all
.endc
.end
