doubler ground diode well against the substrate

.include ../cells/doubler.spice
.include ../cells/doubler_wells.spice
.options method=gear reltol=1e-5 gmin=1e-16 abstol=1e-16

* P2 at its deepest, the lowest that the doubler_pump bench reaches over the three corners
* (-0.392 V at slow_cold). It is held here at every corner, which overstates the hot ones.
.param swing=0.39
Vp2 p2 0 {-swing}

* D1 alone: P1 on VSS and VMEMS on P2, so D2 and D3 sit at zero bias
Vd1 p2 p2d 0
Xdut 0 p2d p2d 0 doubler

* WELL JUNCTIONS
* The collector ring and the well of D3 sit at the top of the MEMS node's range.
Vwell p2 p2w 0
Vvmems vmems 0 3.3
Xwells p2w vmems 0 doubler_wells

.control
set num_threads=1
op
let d1 = -i(Vd1)
let collected = -i(Vwell)
let leak = -i(Vvmems)

* FIGURES
let collected_na = 1e9*collected
let d1_ua = 1e6*d1
let ring_leak_pa = 1e12*leak
echo "collected_na = $&collected_na"
echo "d1_ua = $&d1_ua"
echo "ring_leak_pa = $&ring_leak_pa"
* D1 carries at least 0.2 uA at this bias at every corner, so under 1 nA it is missing from the netlist.
if d1 gt 1e-9
  let collected_share_pct = 100*collected/d1
  echo "collected_share_pct = $&collected_share_pct"
end
.endc
.end
