* injection: current from the comparator into VDIV, VDIV held in 100 ms steps of 50 mV from 0 to 0.95 V
.include ../cells/input_wells.spice
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15
.param level=0.25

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
vtop top_source 0 dc {vmems} pwl(0 0 {release} 0 {release+1u} {level*vmems/vref})
rtop top_source vtop 10k

* VDIV HOLD
* At 0 V through CLEAR, then held at one level for a refresh period. Each run of the sweep below is one
* hold, and every hold starts from CLEAR, as in the macro. VDIV comes back within about 2 us, as when the
* series switch closes, because the pair leaves PARK as VTOP rises and a slow edge would leave the common
* source above a grounded well.
vdiv div_source 0 pwl(0 0 {release} 0 {release+1u} {level})
rdiv div_source vdiv 100k

* DIVIDER AND GATE TAP
* The array's VTOP is grounded so that the array loads VDIV as the divider does. The series switch is held off with
* its gate at VMEMS, and the trim pins are low.
xarray 0 vdiv vg tb0 tb1 tb2 tb3 0 cap_array
xswitches vmems 0 vdiv vg tb0 tb1 tb2 tb3 vmems clear vdd 0 0 0 0 vdd 0 divider_switches

* DEVICE
* The meter carries exactly the current of the comparator's VDIV pin.
vpin vdiv vdiv_pin 0
xbias ibias itail istage ihyst icas out vdd 0 bias_mirror
xcomp vdiv_pin vg vref itail istage ihyst icas out trip sample vtop vdd 0 comparator
xwells vdiv vref 0 input_wells

* TRIP LOAD
ctrip trip 0 20f
xloadn load trip 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xloadp load trip vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u

.control
set num_threads=1

* SWEEP
* The first millisecond of each hold is left out of its average, so the edge's charge on the well
* capacitance does not count as injection. Results are kept in shell variables, because every run
* starts a new plot. Holds below 0.25 V (VMEMS below 0.94 V, the harvester at rest or building up)
* count for the forward bias only.
set worst = 0
set worst_level = 0
set forward_worst = 0
set forward_clear = 0
set forward_hold = 0
set forward_low = 0
set holds = 0
foreach level_value 0 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95
  alterparam level = $level_value
  reset
  save v(vdiv) v(itail) i(vpin)
  tran 100u 100.04m 0 1m
  let hold_current = 0
  let clear_common_source = 0
  meas tran hold_current avg i(vpin) from=1.04m to=100.04m
  meas tran clear_common_source max v(itail) from=0 to=30u
  let forward = v(itail) - v(vdiv)
  let forward_max = vecmax(forward)
  let hold_forward = 0
  meas tran hold_forward max forward from=1.04m to=100.04m
  let magnitude = abs(hold_current)
  if forward_max gt $forward_worst
    set forward_worst = $&forward_max
  end
  if hold_forward gt $forward_hold
    set forward_hold = $&hold_forward
  end
  if $level_value lt 0.25
    if hold_forward gt $forward_low
      set forward_low = $&hold_forward
    end
    let magnitude = 0
  end
  if clear_common_source gt $forward_clear
    set forward_clear = $&clear_common_source
  end
  if magnitude gt $worst
    set worst = $&magnitude
    set worst_level = $level_value
  end
  if abs(hold_current) gt 0
    let count = $holds + 1
    set holds = $&count
  end
end

* FIGURES
if $holds lt 20
  echo "injection: a hold gave no average"
  quit 1
end
let injection_pa = 1e12 * $worst
let injection_level_mv = 1e3 * $worst_level
let forward_bias_mv = 1e3 * $forward_worst
let forward_bias_clear_mv = 1e3 * $forward_clear
let forward_bias_hold_mv = 1e3 * $forward_hold
let forward_bias_low_mv = 1e3 * $forward_low
echo "injection_pa = $&injection_pa"
echo "injection_level_mv = $&injection_level_mv"
echo "forward_bias_mv = $&forward_bias_mv"
echo "forward_bias_clear_mv = $&forward_bias_clear_mv"
echo "forward_bias_hold_mv = $&forward_bias_hold_mv"
echo "forward_bias_low_mv = $&forward_bias_low_mv"
.endc
.end
