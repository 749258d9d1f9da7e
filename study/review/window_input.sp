Supply current of crawl_inv_1 at window input levels

.lib cornerMOShv.lib mos_tt
.include ../../cells/crawl_inv_1/crawl_inv_1.spice
.option abstol=1e-16
.temp 25

Vdd vdd 0 3.3
Vss vss 0 0
Va a 0 0
Xinv a y vdd vss crawl_inv_1

* Bias the inverter's NMOS alone at the inverter's own gate and drain voltages, as a second figure
Vgate gate 0 0
Vdrain drain 0 3.3
Xnmos drain gate 0 0 sg13_hv_nmos w=0.8u l=0.6u

* Step A through rail and window levels
.control
foreach level 0 1.1 2.2 3.3
  alter va dc=$level
  op
  let output = v(y)
  set output_level = $&output
  alter vgate dc=$level
  alter vdrain dc=$output_level
  op
  let supply = -i(vdd)
  let nmos_alone = -i(vdrain)
  echo "window_input: VDD 3.3 V, A $level V, Y $output_level V, supply current $&supply A, NMOS alone $&nmos_alone A"
end
.endc

.end
