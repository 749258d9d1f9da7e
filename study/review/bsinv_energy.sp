Supply energy of crawl_bsinv_1 over a slow cycle

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../extracted/crawl_bsinv_1.spice
.option method=trap reltol=1e-5 abstol=1e-14
.temp 25
.param vdd=3.3

* Drive A with the Liberty's fastest ramp, 20 ps from 20 % to 80 %, into a 1 fF load
vdd pvdd 0 {vdd}
vss pvss 0 0
vbh pvbh 0 {0.655*vdd}
vbl pvbl 0 {0.345*vdd}
va pa 0 pwl(0 0 0.1n 0 0.1333n {vdd} 10u {vdd} 10.0000333u 0)
x pa py pvdd pvss pvbh pvbl crawl_bsinv_1
cl py 0 1f

* Lead the operating point to A low, where plain stepping fails
.nodeset v(x.inverted)={0.655*vdd} v(x.pre_np)={0.655*vdd} v(x.pre_nn)={0.345*vdd} v(x.pre_nb)={0.655*vdd}
.nodeset v(x.drive)={0.345*vdd} v(x.np)={0.655*vdd} v(x.nn)={0.345*vdd} v(x.nb)={0.345*vdd} v(py)={0.655*vdd}

* Integrate the energy from every rail after each edge, over 12 ns, 50 ns and the whole 10 us
.control
tran 0.01n 20u 0 20n
let power = -(v(pvdd)*i(vdd) + v(pvbh)*i(vbh) + v(pvbl)*i(vbl))
meas tran rise_12n integ power from=0.1n to=12.1n
meas tran rise_50n integ power from=0.1n to=50.1n
meas tran rise_10u integ power from=0.1n to=10u
meas tran fall_12n integ power from=10u to=10.012u
meas tran fall_50n integ power from=10u to=10.05u
meas tran fall_10u integ power from=10u to=20u
echo "bsinv_energy: tt, 1 fF, A rises then falls; J after each edge over 12 ns $&rise_12n and $&fall_12n, over 50 ns $&rise_50n and $&fall_50n, over 10 us $&rise_10u and $&fall_10u"
.endc

.end
