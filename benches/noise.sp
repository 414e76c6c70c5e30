* noise: input-referred noise of the comparator, 1 Hz to 1 kHz, .noise at the pair's balance
.include ../cells/input_wells.spice
.options reltol=1e-4 gmin=1e-15 abstol=1e-15
.param vg_hold=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vmems vmems 0 {vmems}
ibias ibias 0 {ibias}
cibias ibias 0 1p
vref vref 0 {vref}

* CLEAR
* One CLK period (30.5 us) from t = 0, with the gates of a logic output behind 10 kOhm.
.param clear_end=30.5u logic_edge=100n release=40u
vclear clear_source 0 dc 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end+logic_edge} 0)
rclear clear_source clear 10k

* SAMPLE AND VTOP
* SAMPLE rises at the release as the sequencer enters IDLE, and the comparator's VTOP pin follows VMEMS once
* the series switch has closed. The array's own VTOP stays grounded (below).
vsample sample_source 0 dc {vdd} pwl(0 0 {release} 0 {release+logic_edge} {vdd})
rsample sample_source sample 10k
vtop top_source 0 dc {vmems} pwl(0 0 {release} 0 {release+1u} {vmems})
rtop top_source vtop 10k

* VDIV
* At 0 V through CLEAR, then held at VREF, between the two thresholds, so the decision is settled and the
* pair is near balance. The DC value serves the .noise operating point.
vdiv div_source 0 dc {vref} pwl(0 0 {release} 0 {release+50u} {vref}) ac 1
rdiv div_source vdiv 100k

* DIVIDER AND GATE TAP
* The array's VTOP is grounded so that the array loads VDIV as the divider does. The series switch is held off with
* its gate at VMEMS, and the trim pins are low.
xarray 0 vdiv vg tb0 tb1 tb2 tb3 0 cap_array
xswitches vmems 0 vdiv vg tb0 tb1 tb2 tb3 vmems clear vdd 0 0 0 0 vdd 0 divider_switches

* VG OPERATING POINT
* VG has no DC path once CLEAR falls, so the .noise operating point would leave it wherever the pair's
* gate current drives it. This 100 MOhm holds it at its value 10 ms after the release, found by the
* transient below. VG reaches both gates, so its own noise and the lost tap gain below 5 kHz are common
* mode.
vvg_hold vg_source 0 {vg_hold}
rvg_hold vg_source vg 100meg

* DEVICE
xbias ibias itail istage ihyst icas out vdd 0 bias_mirror
xcomp vdiv vg vref itail istage ihyst icas out trip sample vtop vdd 0 comparator
xwells vdiv vref 0 input_wells
ctrip trip 0 15f

.control
set num_threads=1

* VG AFTER THE RELEASE
alter rvg_hold 1e18
save v(vg)
tran 10u 10.04m 0 100u
let vg_found = 0
meas tran vg_found find v(vg) at=10m
if vg_found = 0
  echo "noise: no VG after the release"
  quit 1
end
alterparam vg_hold = $&vg_found
set vg_value = $&vg_found
reset
alter rvg_hold 100meg

* NOISE
op
let out_dc = v(out)
noise v(out) vdiv dec 20 1 1k
setplot noise2
let input_noise_uv = 1e6 * inoise_total
echo "input_noise_uv = $&input_noise_uv"
setplot op1
let out_mv = 1e3 * out_dc
let vg_mv = 1e3 * $vg_value
echo "out_mv = $&out_mv"
echo "vg_mv = $&vg_mv"
.endc
.end
