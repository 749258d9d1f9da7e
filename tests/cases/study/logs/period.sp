* written for tests/test_study.py: one period of 0.1 s of case_switched at tt, as the study writes it, whose log is period.log
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../case_switched.spice
.temp 25
.param vdd=3.3
.option method=gear trtol=1 abstol=1e-16 reltol=0.0001 vntol=1e-06 chgtol=1e-14

v_vdd p_vdd 0 {vdd}
v_vss p_vss 0 0
v_a p_a 0 pwl(0 {0*vdd} 0.025 {0*vdd} 0.0250000002 {1*vdd} 0.02500000084 {1*vdd} 0.02500000148 {1*vdd} 0.02500000212 {1*vdd} 0.02500000276 {1*vdd} 0.0250000034 {1*vdd} 0.02500000404 {1*vdd} 0.02500000468 {1*vdd} 0.02500000532 {1*vdd} 0.02500000596 {1*vdd} 0.0250000066 {1*vdd} 0.02500000724 {1*vdd} 0.02500000788 {1*vdd} 0.02500000852 {1*vdd} 0.02500000916 {1*vdd} 0.0250000098 {1*vdd} 0.02500001044 {1*vdd} 0.02500001108 {1*vdd} 0.02500001172 {1*vdd} 0.02500001236 {1*vdd} 0.025000013 {1*vdd} 0.02500001364 {1*vdd} 0.02500001428 {1*vdd} 0.02500001492 {1*vdd} 0.02500001556 {1*vdd} 0.0250000162 {1*vdd} 0.02500001684 {1*vdd} 0.02500001748 {1*vdd} 0.02500001812 {1*vdd} 0.02500001876 {1*vdd} 0.0250000194 {1*vdd} 0.02500002004 {1*vdd} 0.02500002068 {1*vdd} 0.02500002132 {1*vdd} 0.02500002196 {1*vdd} 0.0250000226 {1*vdd} 0.02500002324 {1*vdd} 0.02500002388 {1*vdd} 0.02500002452 {1*vdd} 0.02500002516 {1*vdd} 0.0250000258 {1*vdd} 0.02500002644 {1*vdd} 0.02500002708 {1*vdd} 0.02500002772 {1*vdd} 0.02500002836 {1*vdd} 0.025000029 {1*vdd} 0.02500002964 {1*vdd} 0.02500003028 {1*vdd} 0.02500003092 {1*vdd} 0.02500003156 {1*vdd} 0.0250000322 {1*vdd} 0.075 {1*vdd} 0.0750000002 {0*vdd} 0.07500000084 {0*vdd} 0.07500000148 {0*vdd} 0.07500000212 {0*vdd} 0.07500000276 {0*vdd} 0.0750000034 {0*vdd} 0.07500000404 {0*vdd} 0.07500000468 {0*vdd} 0.07500000532 {0*vdd} 0.07500000596 {0*vdd} 0.0750000066 {0*vdd} 0.07500000724 {0*vdd} 0.07500000788 {0*vdd} 0.07500000852 {0*vdd} 0.07500000916 {0*vdd} 0.0750000098 {0*vdd} 0.07500001044 {0*vdd} 0.07500001108 {0*vdd} 0.07500001172 {0*vdd} 0.07500001236 {0*vdd} 0.075000013 {0*vdd} 0.07500001364 {0*vdd} 0.07500001428 {0*vdd} 0.07500001492 {0*vdd} 0.07500001556 {0*vdd} 0.0750000162 {0*vdd} 0.07500001684 {0*vdd} 0.07500001748 {0*vdd} 0.07500001812 {0*vdd} 0.07500001876 {0*vdd} 0.0750000194 {0*vdd} 0.07500002004 {0*vdd} 0.07500002068 {0*vdd} 0.07500002132 {0*vdd} 0.07500002196 {0*vdd} 0.0750000226 {0*vdd} 0.07500002324 {0*vdd} 0.07500002388 {0*vdd} 0.07500002452 {0*vdd} 0.07500002516 {0*vdd} 0.0750000258 {0*vdd} 0.07500002644 {0*vdd} 0.07500002708 {0*vdd} 0.07500002772 {0*vdd} 0.07500002836 {0*vdd} 0.075000029 {0*vdd} 0.07500002964 {0*vdd} 0.07500003028 {0*vdd} 0.07500003092 {0*vdd} 0.07500003156 {0*vdd} 0.0750000322 {0*vdd} 0.1 {0*vdd})
x_cell p_a p_x p_vdd p_vss case_switched
v_x p_x p_load 0
c_load p_load 0 0.01p
.meas tran q_vdd integ i(v_vdd) from=0 to=0.1
.meas tran q_vss integ i(v_vss) from=0 to=0.1
.meas tran q_a integ i(v_a) from=0 to=0.1
.meas tran q_x integ i(v_x) from=0 to=0.1
.meas tran i_start find i(v_vdd) at=0
.meas tran i_end find i(v_vdd) at=0.1
.meas tran v_start find v(p_x) at=0
.meas tran v_end find v(p_x) at=0.1
.tran 0.02n 0.1001 0 0.0001
.end
