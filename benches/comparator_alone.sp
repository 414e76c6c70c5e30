* comparator_alone: hysteresis of the comparator by itself, bias from bench sources
.options method=gear gmin=1e-15 abstol=1e-15
.param span=0.15 slope=2
.csparam vhalf={vdd/2}
.csparam vref_value={vref}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100k
cref vref 0 1p

* BIAS
* The bias mirror's branch currents, each falling to zero within about 100 mV of VDD as its PMOS would.
bitail vdd itail i = 2n * tanh(max(v(vdd) - v(itail), 0) / 0.05)
bistage vdd istage i = 0.5n * tanh(max(v(vdd) - v(istage), 0) / 0.05)
bicas vdd icas i = 0.25n * tanh(max(v(vdd) - v(icas), 0) / 0.05)
biout vdd out i = 0.25n * tanh(max(v(vdd) - v(out), 0) / 0.05)
bihyst vdd ihyst i = 60p * tanh(max(v(vdd) - v(ihyst), 0) / 0.05)
citail itail 0 1p
cistage istage 0 20f   $ the mirror's drains and the wire, since 1 pF delays the decision by milliseconds
cicas icas 0 1p
ciout out 0 1p
cihyst ihyst 0 1p

* CLEAR
* VG is held at 0 V for one CLK period (30.5 us), as the divider's reset does.
.param clear_end=30.5u release=40u
vclear clear 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end+100n} 0)
sclear vg 0 clear 0 reset
.model reset sw vt={vdd/2} vh=0.1 ron=10k roff=1e18

* SAMPLE AND VTOP
* SAMPLE rises at the release, and VTOP goes to 3 V (VMEMS at the set point), as when the series switch closes.
vsample sample 0 pwl(0 0 {release} 0 {release+100n} {vdd})
vtop vtop 0 pwl(0 0 {release} 0 {release+1u} 3)

* VDIV TRIANGLE
* At 0 V through CLEAR, then from span below VREF to span above it and back at slope mV/ms
.param tedge={2*span/slope}
vdiv div_source 0 pwl(0 0 {release} 0 {release+50u} {vref-span} 1m {vref-span} {1m+tedge} {vref+span}
+ {1m+2*tedge} {vref-span})
rdiv div_source vdiv 100k
cdiv vdiv 0 9p

* GATE TAP
* One cmim unit from VDIV to VG and three from VG to ground, as in the array. The pair's gate current
* would charge the floating tap by hundreds of mV over the 300 ms sweep, so 3 GOhm and 1 GOhm in the same
* ratio hold VG at VDIV/4 (time constant 0.25 ms).
cx vdiv vg 83f
cy vg 0 250f
rx vdiv vg 3g
ry vg 0 1g

* DEVICE
xcomp vdiv vg vref itail istage ihyst icas out trip sample vtop vdd 0 comparator
ctrip trip 0 20f

.control
set num_threads=1
save v(vdiv) v(trip) v(vg)
let tstop = 1m + 2 * 2 * 0.15 / 2
tran 20u $&tstop 0 50u
* Only edges on the triangle count. The decision left by the transient operating point can settle after
* the release, which is no threshold.
let rising = 0
let falling = 0
meas tran rising find v(vdiv) when v(trip)=vhalf rise=1 from=1m
meas tran falling find v(vdiv) when v(trip)=vhalf fall=1 from=1m
if rising = 0
  echo "comparator_alone: no rising threshold"
  quit 1
end
if falling = 0
  echo "comparator_alone: no falling threshold"
  quit 1
end
let vg_rising = 0
meas tran vg_rising find v(vg) when v(trip)=vhalf rise=1 from=1m
if vg_rising = 0
  echo "comparator_alone: no VG at the rising threshold"
  quit 1
end
let hysteresis_mv = 1000 * (rising - falling)
let rising_offset_mv = 1000 * (rising - vref_value)
let falling_offset_mv = 1000 * (falling - vref_value)
let vg_ratio = vg_rising / rising
echo "hysteresis_mv = $&hysteresis_mv"
echo "rising_offset_mv = $&rising_offset_mv"
echo "falling_offset_mv = $&falling_offset_mv"
echo "tap ratio VG/VDIV at the rising threshold, not judged: $&vg_ratio"
quit
.endc
.end
