Delay of crawl_bsinv_1 into 200 fF at tt

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../extracted/crawl_bsinv_1.spice
.option method=gear reltol=1e-4 abstol=1e-14
.temp 25
.param vdd=3.3

* Drive A with a 0.2 ns ramp, as the leakage study does, and load Y with 200 fF
vdd pvdd 0 {vdd}
vss pvss 0 0
vbh pvbh 0 {0.655*vdd}
vbl pvbl 0 {0.345*vdd}
va pa 0 pwl(0 0 10n 0 10.2n {vdd} 20u {vdd} 20.0002u 0)
x pa py pvdd pvss pvbh pvbl crawl_bsinv_1
cl py 0 200f

* Lead the operating point to A low
.nodeset v(x.inverted)={0.655*vdd} v(x.pre_np)={0.655*vdd} v(x.pre_nn)={0.345*vdd} v(x.pre_nb)={0.655*vdd}
.nodeset v(x.drive)={0.345*vdd} v(x.np)={0.655*vdd} v(x.nn)={0.345*vdd} v(x.nb)={0.345*vdd} v(py)={0.655*vdd}

* Time each edge from A at half VDD to Y at the window's middle, 20 us apart so that the boost nodes settle
.control
tran 0.01n 40u 0 5n
meas tran fall trig v(pa) val=1.65 rise=1 targ v(py) val=1.65 fall=1
meas tran rise trig v(pa) val=1.65 fall=1 targ v(py) val=1.65 rise=1
echo "bsinv_delay_tt: tt, 25 C, 3.3 V, 200 fF, A rises then falls after 20 us; Y falls after $&fall s and rises after $&rise s"
.endc

.end
