Supply energy of crawl_bsinv_1 after each edge

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../extracted/crawl_bsinv_1.spice
.option method=trap reltol=1e-5 abstol=1e-14
.temp 25
.param vdd=3.3

* Give each cell its own supplies, so that each edge's energy is read apart
vdd_r pvdd_r 0 {vdd}
vbh_r pvbh_r 0 {0.655*vdd}
vbl_r pvbl_r 0 {0.345*vdd}
vdd_f pvdd_f 0 {vdd}
vbh_f pvbh_f 0 {0.655*vdd}
vbl_f pvbl_f 0 {0.345*vdd}
vss pvss 0 0

* Start each edge from the cell's operating point, A rising in one cell and falling in the other,
* with the Liberty's fastest ramp of 20 ps from 20 % to 80 % and 1 fF on Y
va_r pa_r 0 pwl(0 0 0.1n 0 0.1333n {vdd})
va_f pa_f 0 pwl(0 {vdd} 0.1n {vdd} 0.1333n 0)
x_r pa_r py_r pvdd_r pvss pvbh_r pvbl_r crawl_bsinv_1
x_f pa_f py_f pvdd_f pvss pvbh_f pvbl_f crawl_bsinv_1
cl_r py_r 0 1f
cl_f py_f 0 1f

* Lead the operating point to A low in one cell and A high in the other
.nodeset v(x_r.inverted)={0.655*vdd} v(x_r.pre_np)={0.655*vdd} v(x_r.pre_nn)={0.345*vdd} v(x_r.pre_nb)={0.655*vdd}
.nodeset v(x_r.drive)={0.345*vdd} v(x_r.np)={0.655*vdd} v(x_r.nn)={0.345*vdd} v(x_r.nb)={0.345*vdd} v(py_r)={0.655*vdd}
.nodeset v(x_f.inverted)={0.345*vdd} v(x_f.pre_np)={0.655*vdd} v(x_f.pre_nn)={0.345*vdd} v(x_f.pre_nb)={0.345*vdd}
.nodeset v(x_f.drive)={0.655*vdd} v(x_f.np)={0.655*vdd} v(x_f.nn)={0.345*vdd} v(x_f.nb)={0.655*vdd} v(py_f)={0.345*vdd}

* Integrate the energy from VDD, VBH and VBL after each edge over the Liberty's 50 ns, 1 us and 10 us.
* The largest step stays at 0.5 ns over the whole run, since the tail's small currents are the
* difference of larger ones at VBH and VBL, which a coarser step does not resolve.
.control
tran 0.01n 10.1u 0 0.5n
let power_r = -(v(pvdd_r)*i(vdd_r) + v(pvbh_r)*i(vbh_r) + v(pvbl_r)*i(vbl_r))
let power_f = -(v(pvdd_f)*i(vdd_f) + v(pvbh_f)*i(vbh_f) + v(pvbl_f)*i(vbl_f))
meas tran rise_50n integ power_r from=0.1n to=50.1n
meas tran fall_50n integ power_f from=0.1n to=50.1n
meas tran rise_1u integ power_r from=0.1n to=1.0001u
meas tran fall_1u integ power_f from=0.1n to=1.0001u
meas tran rise_10u integ power_r from=0.1n to=10.0001u
meas tran fall_10u integ power_f from=0.1n to=10.0001u
echo "bsinv_energy: tt, 1 fF, each edge of A from its operating point; J over 50 ns $&rise_50n (A rises) and $&fall_50n (A falls), over 1 us $&rise_1u and $&fall_1u, over 10 us $&rise_10u and $&fall_10u"
.endc

.end
