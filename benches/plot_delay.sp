* plot_delay: harvest switch gate delay against overdrive at the comparator input, both edges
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
save v(vdiv) v(trip)
tran 20u 0.302 0 50u
let rising = 0
let falling = 0
meas tran rising find v(vdiv) when v(trip)=vhalf rise=1
meas tran falling find v(vdiv) when v(trip)=vhalf fall=1
if rising = 0 | falling = 0
  echo "plot_delay: a threshold is missing"
  quit 1
end
let rising_mv = 1e3 * rising
let falling_mv = 1e3 * falling
echo "rising_mv = $&rising_mv"
echo "falling_mv = $&falling_mv"
let rise_low = rising - 0.02
let fall_peak = rising + 0.03
let fall_high = falling + 0.02
set rise_low_value = $&rise_low
set fall_peak_value = $&fall_peak
set fall_high_value = $&fall_high
set rising_value = $&rising
set falling_value = $&falling

* STEPS
* Each overdrive is counted from the triangle's threshold, as in the delay bench, and the step comes 8 ms after
* the CLEAR. The window after the step is 8 ms, because small overdrives are slow.
echo "overdrive_mv delay_rise_us delay_fall_us" > plot_delay.txt
foreach overdrive 0.002 0.003 0.005 0.01 0.02 0.05

  * rising step from 20 mV below the threshold
  let rise_high = $rising_value + $overdrive
  alterparam va = 0.7
  alterparam ta = 2m
  alterparam vb = $rise_low_value
  alterparam tb = 3m
  alterparam vc = $rise_low_value
  alterparam tc = 8m
  alterparam vd = $&rise_high
  alterparam td = 8.001m
  reset
  save v(hgate)
  tran 1u 16m 0 2u
  let gate_fall = 0
  meas tran gate_fall when v(hgate)=gate_half fall=1 from=7m
  if gate_fall = 0
    echo "plot_delay: the harvest gate did not fall at $overdrive V"
    quit 1
  end
  let delay_rise_us = 1e6 * (gate_fall - 8m)
  set delay_rise_value = $&delay_rise_us

  * falling step from 20 mV above the threshold, tripped first
  let fall_low = $falling_value - $overdrive
  alterparam va = $fall_peak_value
  alterparam ta = 2m
  alterparam vb = $fall_high_value
  alterparam tb = 3m
  alterparam vc = $fall_high_value
  alterparam tc = 8m
  alterparam vd = $&fall_low
  alterparam td = 8.001m
  reset
  save v(hgate)
  tran 1u 16m 0 2u
  let gate_rise = 0
  meas tran gate_rise when v(hgate)=gate_half rise=1 from=7m
  if gate_rise = 0
    echo "plot_delay: the harvest gate did not rise at $overdrive V"
    quit 1
  end
  let delay_fall_us = 1e6 * (gate_rise - 8m)
  let overdrive_mv = 1e3 * $overdrive
  echo "$&overdrive_mv $delay_rise_value $&delay_fall_us" >> plot_delay.txt
end
quit
.endc
.end
