* harvest: whole macro on the MEMS resonator and doubler, 20 periods at 56 Hz from a precharge near the set point
.include ../cells/henmark_trip.spice
.include ../cells/input_wells.spice
.include harness.inc
.include mems.inc
.param code=8 vstore_start=2.0
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15

vdd vdd 0 {vdd}

* RESET, REFRESH EVERY 100 MS
* CLK runs two edges after RST_N rises and, for each request, to the fourth edge after the edge that samples
* REFRESH low, then stops (the port rule). Edges of 2 ns, as the cell library is characterised.
vrst rst_source 0 pwl(0 0 20u 0 20.002u {vdd})
vclk clk_source 0 pwl(0 0 50u 0 50.002u {vdd} 65u {vdd} 65.002u 0 80.5u 0 80.502u {vdd} 95.5u {vdd} 95.502u 0
+ 100011u 0 100011.002u {vdd} 100026u {vdd} 100026.002u 0 100041.5u 0 100041.502u {vdd} 100056.5u {vdd}
+ 100056.502u 0 100072u 0 100072.002u {vdd} 100087u {vdd} 100087.002u 0 100102.5u 0 100102.502u {vdd}
+ 100117.5u {vdd} 100117.502u 0 100133u 0 100133.002u {vdd} 100148u {vdd} 100148.002u 0 100163.5u 0
+ 100163.502u {vdd} 100178.5u {vdd} 100178.502u 0 200011u 0 200011.002u {vdd} 200026u {vdd} 200026.002u 0
+ 200041.5u 0 200041.502u {vdd} 200056.5u {vdd} 200056.502u 0 200072u 0 200072.002u {vdd} 200087u {vdd}
+ 200087.002u 0 200102.5u 0 200102.502u {vdd} 200117.5u {vdd} 200117.502u 0 200133u 0 200133.002u {vdd}
+ 200148u {vdd} 200148.002u 0 200163.5u 0 200163.502u {vdd} 200178.5u {vdd} 200178.502u 0 300011u 0
+ 300011.002u {vdd} 300026u {vdd} 300026.002u 0 300041.5u 0 300041.502u {vdd} 300056.5u {vdd} 300056.502u 0
+ 300072u 0 300072.002u {vdd} 300087u {vdd} 300087.002u 0 300102.5u 0 300102.502u {vdd} 300117.5u {vdd}
+ 300117.502u 0 300133u 0 300133.002u {vdd} 300148u {vdd} 300148.002u 0 300163.5u 0 300163.502u {vdd}
+ 300178.5u {vdd} 300178.502u 0)
vrefresh refresh_source 0 pwl(0 0 100000u 0 100000.002u {vdd} 100030u {vdd} 100030.002u 0 200000u 0 200000.002u {vdd} 200030u {vdd} 200030.002u 0 300000u 0 300000.002u {vdd} 300030u {vdd} 300030.002u 0)

* storage with its load
cstore vstore 0 33n
rload vstore 0 100meg

* harvester, doubler capacitor and VMEMS reservoir
xmems vmems p1 mems gamma=0.35 f=56
c2 p2 p1 1n
c1 vmems 0 1n

* PRECHARGE
* The tester sets VMEMS, P2, P1 and VSTORE through switches that open at 10 us, so the operating
* point has no floating node. P1 and P2 are otherwise tied only by blocking diodes, and with them
* left free the operating point failed at one corner or another.
vpre precharge 0 pwl(0 1 10u 1 10.1u 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=1k roff=1e14
vset_mems set_mems 0 2.9
vset_p2 set_p2 0 2.9
vset_p1 set_p1 0 0
vset_store set_store 0 {vstore_start}
spre_mems vmems set_mems precharge 0 precharge_switch
spre_p2 p2 set_p2 precharge 0 precharge_switch
spre_p1 p1 set_p1 precharge 0 precharge_switch
spre_store vstore set_store precharge 0 precharge_switch

* Start with the proof mass 1 um short of the stop, so no ring-up is simulated. Exactly at the
* stop the stop force has a kink at the operating point.
.ic v(xmems.pos)=-44 v(xmems.vel)=0

* The reset holds VDIV and VG at 0 V. Given as initial conditions because the operating point at typical
* failed at reltol 1e-6 (gmin and source stepping gave up at the VDIV well's junction) with the tap floating.
.ic v(xdut.vdiv)=0 v(xdut.vg)=0

.control
set num_threads=1

* At slow_cold the run stopped with "timestep too small" at a falling decision (trouble reported in the input
* well's junction model) at reltol 1e-5. It runs through at 1e-6, in about 7 minutes a corner.
option reltol=1e-6
save v(vmems) v(xdut.hgate) v(vstore) v(p1) v(p2)
tran 20u 357.2m 0 50u

* CYCLE COUNT
let gate_low = v(xdut.hgate) lt 0.5*v(vmems)
let points = length(time)
let cycles = 0
let index = 1
while index lt points
  if gate_low[index] gt gate_low[index-1]
    let cycles = cycles + 1
  end
  let index = index + 1
end
let vmems_peak = vecmax(v(vmems))
let vstore_gain = 1e3*(v(vstore)[points-1] - v(vstore)[0])
echo "cycles = $&cycles"
echo "vmems_peak_v = $&vmems_peak"
echo "vstore_gain_mv = $&vstore_gain"

* DOUBLER PIN RANGE
let p1_min_v = vecmin(v(p1))
let p1_max_v = vecmax(v(p1))
let p2_min_v = vecmin(v(p2))
let p2_max_v = vecmax(v(p2))
echo "p1_min_v = $&p1_min_v"
echo "p1_max_v = $&p1_max_v"
echo "p2_min_v = $&p2_min_v"
echo "p2_max_v = $&p2_max_v"
.endc
.end
