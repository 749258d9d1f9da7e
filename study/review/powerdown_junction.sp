Junction of a VBH diffusion at power-down

.lib cornerMOShv.lib mos_tt
.option abstol=1e-16
.temp 25

* Hold gate, source and drain at VBH
Vbh vbh 0 2.2
Vwell well 0 0
Xp vbh vbh vbh well sg13_hv_pmos w=1u l=0.5u

* Bias a second PMOS through its source alone, with its drain left high-impedance
Vsource lone 0 2.2
Vlone lone_well 0 0
Xlone lone_drain lone lone lone_well sg13_hv_pmos w=1u l=0.5u
Rdrain lone_drain lone_well 1e12

* Step the NWell from a dead VDD to a live one
.control
foreach vdd 0 3.3
  alter vwell dc=$vdd
  alter vlone dc=$vdd
  op
  let body = i(vwell)
  * Source and drain have equal areas and the same bias, so each carries half the body current.
  let source_junction = body / 2
  let lone_source = -i(vsource)
  echo "powerdown_junction: VBH 2.2 V, NWell $vdd V, source junction alone $&lone_source A, body current with source and drain at VBH $&body A, half of it $&source_junction A"
end
.endc

.end
