Comparator delay from 10 mV overdrive above the rising threshold
.include ../cells/input_wells.spice

.param low={vref-0.05} high={vref+0.1} edge=75m
.csparam vhalf={vdd/2}
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15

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

* VDIV
* At 0 V through CLEAR, then to LOW and along the ramp or step. 100 kOhm into the array's 9.2 pF gives
* a 1 us edge at VDIV.
vdiv div_source 0 pwl(0 0 {release} 0 {release+50u} {low} 5m {low} {5m+edge} {high})
rdiv div_source vdiv 100k

* DIVIDER AND GATE TAP
* VTOP is grounded so that the array loads VDIV as the divider does. The series switch is held off with
* its gate at VMEMS, and the trim pins are low.
xarray 0 vdiv vg tb0 tb1 tb2 tb3 0 cap_array
xswitches vmems 0 vdiv vg tb0 tb1 tb2 tb3 vmems clear 0 0 0 0 0 divider_switches

* DEVICE
xbias ibias itail istage ihyst icas out vdd 0 bias_mirror
xcomp vdiv vg vref itail istage ihyst icas out trip vdd 0 comparator
xwells vdiv vref 0 input_wells

* TRIP LOAD
* 20 fF of wire and pin plus an inverter of sg13g2_inv_1 size.
ctrip trip 0 20f
xloadn load trip 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xloadp load trip vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
cload load 0 2f

.control
set num_threads=1

* RISING THRESHOLD
* 2 mV/ms from 50 mV below VREF to 100 mV above it.
save v(vdiv) v(trip)
tran 20u 80m 0 50u
meas tran threshold find v(vdiv) when v(trip)=vhalf rise=1
if threshold = 0
  echo "comp_delay: no rising threshold found"
  quit 1
end

* STEP
let step_high = threshold + 0.01
alterparam low = 0.7
alterparam high = $&step_high
alterparam edge = 1u
reset
save v(trip) i(vdd)
tran 1u 7m 0 1u
meas tran crossing when v(trip)=vhalf rise=1
meas tran supply avg i(vdd) from=3m to=5m
if crossing = 0
  echo "comp_delay: TRIP did not rise after the step"
  quit 1
end
let delay_us = 1e6 * (crossing - 5m)
let current_na = -1e9 * supply
echo "delay_us = $&delay_us"
echo "current_na = $&current_na"
quit
.endc

.end
