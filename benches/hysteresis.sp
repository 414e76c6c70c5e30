* hysteresis: rising and falling thresholds of the comparator at its input
.include ../cells/input_wells.spice
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15
.param span=0.15 slope=2
.csparam vhalf={vdd/2}
.csparam vref_value={vref}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vmems vmems 0 {vmems}
ibias ibias 0 {ibias}
cibias ibias 0 1p
vref vref_source 0 {vref}
rref vref_source vref 100k
cref vref 0 1p

* CLEAR
* One CLK period (30.5 us) from t = 0, with the gates of a logic output behind 10 kOhm.
.param clear_end=30.5u logic_edge=100n release=40u
vclear clear_source 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end+logic_edge} 0)
rclear clear_source clear 10k

* SAMPLE AND VTOP
* SAMPLE rises at the release as the sequencer enters IDLE, and the comparator's VTOP pin follows VMEMS once
* the series switch has closed. The array's own VTOP stays grounded (below).
vsample sample_source 0 dc {vdd} pwl(0 0 {release} 0 {release+logic_edge} {vdd})
rsample sample_source sample 10k
vtop top_source 0 dc {vmems} pwl(0 0 {release} 0 {release+1u} {vmems})
rtop top_source vtop 10k

* VDIV TRIANGLE
* Held at 0 V through CLEAR, then slope in mV/ms from span below VREF to span above it and back
.param tedge={2*span/slope}
vdiv div_source 0 pwl(0 0 {release} 0 {release+50u} {vref-span} 1m {vref-span} {1m+tedge} {vref+span}
+ {1m+2*tedge} {vref-span})
rdiv div_source vdiv 100k

* DIVIDER AND GATE TAP
* The array's VTOP is grounded so that the array loads VDIV as the divider does. The series switch is held off with
* its gate at VMEMS, and the trim pins are low.
xarray 0 vdiv vg tb0 tb1 tb2 tb3 0 cap_array
xswitches vmems 0 vdiv vg tb0 tb1 tb2 tb3 vmems clear vdd 0 0 0 0 vdd 0 divider_switches

* DEVICE
xbias ibias itail istage ihyst icas out vdd 0 bias_mirror
xcomp vdiv vg vref itail istage ihyst icas out trip sample vtop vdd 0 comparator
xwells vdiv vref 0 input_wells

* RESET STATE
* CLEAR is high and VTOP grounded at t = 0, so the late clear starts on. Without this the operating point
* failed at typical on a comparator whose hysteresis switches take the opposite decision.
.ic v(xswitches.late_clear)={vdd}

* TRIP LOAD
* wire and pin, and an inverter of sg13g2_inv_1 size
ctrip trip 0 20f
xloadn load trip 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xloadp load trip vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
cload load 0 2f

.control
set num_threads=1

* Some mismatch samples stop with "timestep too small" at a decision with reltol 1e-5, and run at 1e-6.
option reltol=1e-6
save v(vdiv) v(trip)
let tstop = 1m + 2 * 0.3 / 2
tran 20u $&tstop 0 50u
meas tran rising find v(vdiv) when v(trip)=vhalf rise=1
meas tran falling find v(vdiv) when v(trip)=vhalf fall=1
if rising = 0
  echo "hysteresis: no rising threshold"
  quit 1
end
if falling = 0
  echo "hysteresis: no falling threshold"
  quit 1
end
let hysteresis_mv = 1000 * (rising - falling)
let rising_offset_mv = 1000 * (rising - vref_value)
let falling_offset_mv = 1000 * (falling - vref_value)
echo "hysteresis_mv = $&hysteresis_mv"
echo "rising_offset_mv = $&rising_offset_mv"
echo "falling_offset_mv = $&falling_offset_mv"
quit
.endc
.end
