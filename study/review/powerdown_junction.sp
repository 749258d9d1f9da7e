Junction of a VBH diffusion at power-down

.lib cornerMOShv.lib mos_tt
.option abstol=1e-16
.temp 25

* Hold gate, source and drain at VBH
Vbh vbh 0 2.2
Vwell well 0 0
Xp vbh vbh vbh well sg13_hv_pmos w=1u l=0.5u

* Step the NWell from a dead VDD to a live one
.control
foreach vdd 0 3.3
  alter vwell dc=$vdd
  op
  let body = i(vwell)
  * Source and drain have equal areas and the same bias, so each carries half the body current.
  let source_junction = body / 2
  echo "powerdown_junction: VBH 2.2 V, NWell $vdd V, body current $&body A, source junction $&source_junction A"
end
.endc

.end
