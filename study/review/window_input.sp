Supply current of crawl_inv_1 at window input levels

.lib cornerMOShv.lib mos_tt
.include ../../cells/crawl_inv_1/crawl_inv_1.spice
.option abstol=1e-16
.temp 25

Vdd vdd 0 3.3
Vss vss 0 0
Va a 0 0
Xinv a y vdd vss crawl_inv_1

* Step A through rail and window levels
.control
foreach level 0 1.1 2.2 3.3
  alter va dc=$level
  op
  let supply = -i(vdd)
  let output = v(y)
  echo "window_input: VDD 3.3 V, A $level V, Y $&output V, supply current $&supply A"
end
.endc

.end
