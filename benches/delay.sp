* delay: 10 mV overdrive at the comparator input to the harvest switch gate at half swing
.include ../cells/input_wells.spice
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15
.csparam vhalf={vdd/2}
.csparam gate_half={vmems/2}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vmems_source mems_drive 0 {vmems}
rmems mems_drive vmems 1k
cmems vmems 0 1n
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

* VDIV
* Held at 0 V through CLEAR, then one PWL shape serves the triangle and both steps, set by alterparam.
* 100 kOhm into the array's 9.2 pF gives a 1 us edge.
.param va=0.65 ta=1m vb=0.95 tb=151m vc=0.65 tc=301m vd=0.65 td=302m
vdiv div_source 0 pwl(0 0 {release} 0 {release+50u} {va} {ta} {va} {tb} {vb} {tc} {vc} {td} {vd})
rdiv div_source vdiv 100k

* DIVIDER AND GATE TAP
* The array's VTOP is grounded so that the array loads VDIV as the divider does. The series switch is held off with
* its gate at VMEMS, and the trim pins are low.
xarray 0 vdiv vg tb0 tb1 tb2 tb3 0 cap_array
xswitches vmems 0 vdiv vg tb0 tb1 tb2 tb3 vmems clear vdd 0 0 0 0 vdd 0 divider_switches

* SENSING CORE
xbias ibias itail istage ihyst icas out vdd 0 bias_mirror
xcomp vdiv vg vref itail istage ihyst icas out trip sample vtop vdd 0 comparator
xwells vdiv vref 0 input_wells
xw_trip trip 0 cparasitic c=15f

* GATE PATH
xshift trip hgate vdd vmems 0 level_shifter
xswitch vmems vstore hgate harvest_switch
xw_hgate hgate 0 cparasitic c=10f
vstore_source vstore 0 2.0

.control
set num_threads=1

* Some corners stop with "timestep too small" at a decision with reltol 1e-5, and run at 1e-6.
option reltol=1e-6

* THRESHOLDS
* triangle at 2 mV/ms through both thresholds
save v(vdiv) v(trip) v(vg) v(itail) v(out) v(xcomp.mirror) v(xcomp.casc)
tran 20u 0.302 0 50u
let rising = 0
let falling = 0
meas tran rising find v(vdiv) when v(trip)=vhalf rise=1
meas tran falling find v(vdiv) when v(trip)=vhalf fall=1
if rising = 0 | falling = 0
  echo "delay: a threshold is missing"
  quit 1
end

* HEADROOM AT THE RISING THRESHOLD
* The pair's gate current charges VG by tens of mV over the ramp, so the rising step below repeats the
* print 8 ms after a CLEAR, where VG and the common source are lowest.
let vg_trip = 0
let cs_trip = 0
let out_trip = 0
let mirror_trip = 0
let casc_trip = 0
meas tran vg_trip find v(vg) when v(trip)=vhalf rise=1
meas tran cs_trip find v(itail) when v(trip)=vhalf rise=1
meas tran out_trip find v(out) when v(trip)=vhalf rise=1
meas tran mirror_trip find v(xcomp.mirror) when v(trip)=vhalf rise=1
meas tran casc_trip find v(xcomp.casc) when v(trip)=vhalf rise=1
if vg_trip = 0 | cs_trip = 0 | out_trip = 0 | casc_trip = 0
  echo "delay: no operating point at the rising threshold"
  quit 1
end
let vg_mv = 1e3 * vg_trip
let common_source_mv = 1e3 * cs_trip
let pair_vds_mv = 1e3 * (cs_trip - out_trip)
let pair_diode_side_vds_mv = 1e3 * (cs_trip - mirror_trip)
let cascode_vds_mv = 1e3 * (out_trip - casc_trip)
let out_switch_mv = 1e3 * out_trip
set headroom = ( $&vg_mv $&common_source_mv $&pair_vds_mv $&pair_diode_side_vds_mv $&cascode_vds_mv $&out_switch_mv )

let rise_low = rising - 0.02
let rise_high = rising + 0.01
let fall_peak = rising + 0.03
let fall_high = falling + 0.02
let fall_low = falling - 0.01
set fall_peak_value = $&fall_peak
set fall_high_value = $&fall_high
set fall_low_value = $&fall_low

* RISING STEP
* Released at 0.7 V, then from 20 mV below the rising threshold to 10 mV above it at 8 ms
alterparam va = 0.7
alterparam ta = 2m
alterparam vb = $&rise_low
alterparam tb = 3m
alterparam vc = $&rise_low
alterparam tc = 8m
alterparam vd = $&rise_high
alterparam td = 8.001m
reset
save v(hgate) v(out) v(trip) v(vg) v(itail) v(xcomp.casc)
tran 1u 12m 0 2u
let gate_fall = 0
let out_low = 0
meas tran gate_fall when v(hgate)=gate_half fall=1 from=7m
meas tran out_low find v(out) at=7.99m
if gate_fall = 0 | out_low = 0
  echo "delay: the harvest gate did not fall"
  quit 1
end
let vg_step = 0
let cs_step = 0
let out_step = 0
let casc_step = 0
meas tran vg_step find v(vg) when v(trip)=vhalf rise=1
meas tran cs_step find v(itail) when v(trip)=vhalf rise=1
meas tran out_step find v(out) when v(trip)=vhalf rise=1
meas tran casc_step find v(xcomp.casc) when v(trip)=vhalf rise=1
if vg_step = 0 | cs_step = 0 | out_step = 0 | casc_step = 0
  echo "delay: no operating point at the rising step"
  quit 1
end
let vg_step_mv = 1e3 * vg_step
let common_source_step_mv = 1e3 * cs_step
let pair_vds_step_mv = 1e3 * (cs_step - out_step)
let cascode_vds_step_mv = 1e3 * (out_step - casc_step)
set headroom_step = ( $&vg_step_mv $&common_source_step_mv $&pair_vds_step_mv $&cascode_vds_step_mv )
let delay_rise_us = 1e6 * (gate_fall - 8m)
set delay_rise_value = $&delay_rise_us
set out_low_value = $&out_low

* FALLING STEP
* Tripped first, then from 20 mV above the falling threshold to 10 mV below it at 8 ms
alterparam va = $fall_peak_value
alterparam ta = 2m
alterparam vb = $fall_high_value
alterparam tb = 3m
alterparam vc = $fall_high_value
alterparam tc = 8m
alterparam vd = $fall_low_value
alterparam td = 8.001m
reset
save v(hgate) v(out)
tran 1u 12m 0 2u
let gate_rise = 0
let out_high = 0
meas tran gate_rise when v(hgate)=gate_half rise=1 from=7m
meas tran out_high find v(out) at=7.99m
if gate_rise = 0 | out_high = 0
  echo "delay: the harvest gate did not rise"
  quit 1
end
let delay_fall_us = 1e6 * (gate_rise - 8m)
let delay_rise_us = $delay_rise_value
let out_low_mv = 1e3 * $out_low_value
let out_high_mv = 1e3 * out_high

* FIGURES
let delay_us = delay_rise_us
if delay_fall_us gt delay_us
  let delay_us = delay_fall_us
end
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
echo "delay_us = $&delay_us"
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
echo "out_switch_mv = $headroom[6]"
echo "vg_mv = $headroom[1]"
echo "common_source_mv = $headroom[2]"
echo "pair_vds_mv = $headroom[3]"
echo "pair_diode_side_vds_mv = $headroom[4]"
echo "cascode_vds_mv = $headroom[5]"
echo "vg_step_mv = $headroom_step[1]"
echo "common_source_step_mv = $headroom_step[2]"
echo "pair_vds_step_mv = $headroom_step[3]"
echo "cascode_vds_step_mv = $headroom_step[4]"
.endc
.end
