divider refresh, settling, trim step and droop

.include ../cells/cap_array.spice
.include ../cells/divider_switches.spice
.options method=gear reltol=1e-5 gmin=1e-16 abstol=1e-16
* KLU instead of the default sparse solver. With the default solver the hold drift's dependence on the time
* step moved by 0.9 mV at fast_hot when logic was added to the switches, nodes that never touch VDIV.
.options klu

* SEQUENCE
* CLEAR at power-up, RELEASE, IDLE, then the refresh under test: OPEN, CLEAR, RELEASE, IDLE, held 100 ms.
.param step=30.5u logic_edge=100n shifter_edge=1u
Vclear clear_src 0 pwl(0 {vdd} {step} {vdd} {step+logic_edge} 0 {4*step} 0 {4*step+logic_edge} {vdd}
+ {5*step} {vdd} {5*step+logic_edge} 0)
Rclear clear_src clear 10k
Vsgate sgate_src 0 pwl(0 {vmems} {2*step} {vmems} {2*step+shifter_edge} 0 {3*step} 0 {3*step+shifter_edge} {vmems}
+ {6*step} {vmems} {6*step+shifter_edge} 0)
Rsgate sgate_src sgate 100k
Vdd vdd 0 {vdd}
Vhigh trim_high 0 {vdd}
Rhigh trim_high trim_on 10k

* CODE 7
Vm7 vm_src7 0 {vmems}
Rm7 vm_src7 vmems7 100k
Cm7 vmems7 0 1n
Xarray7 vtop7 vdiv7 vg7 tb0_7 tb1_7 tb2_7 tb3_7 0 cap_array
Xswitch7 vmems7 vtop7 vdiv7 vg7 tb0_7 tb1_7 tb2_7 tb3_7 sgate clear vdd trim_on trim_on trim_on 0 vdd 0 divider_switches
Cin7 vdiv7 0 20f

* CODE 8
Vm8 vm_src8 0 {vmems}
Rm8 vm_src8 vmems8 100k
Cm8 vmems8 0 1n
Xarray8 vtop8 vdiv8 vg8 tb0_8 tb1_8 tb2_8 tb3_8 0 cap_array
Xswitch8 vmems8 vtop8 vdiv8 vg8 tb0_8 tb1_8 tb2_8 tb3_8 sgate clear vdd 0 0 0 trim_on vdd 0 divider_switches
Cin8 vdiv8 0 20f

* CODE 9
Vm9 vm_src9 0 {vmems}
Rm9 vm_src9 vmems9 100k
Cm9 vmems9 0 1n
Xarray9 vtop9 vdiv9 vg9 tb0_9 tb1_9 tb2_9 tb3_9 0 cap_array
Xswitch9 vmems9 vtop9 vdiv9 vg9 tb0_9 tb1_9 tb2_9 tb3_9 sgate clear vdd trim_on 0 0 trim_on vdd 0 divider_switches
Cin9 vdiv9 0 20f

* HOLD LEAKAGE
* A copy of the code 8 switches is held at the voltages of the code 8 divider, and its pin currents give the droop.
* The kit's cap_cmim has a 55 mOhm series resistor that makes charge on a capacitor-only node drift in ngspice at
* long time steps (several mV per 100 ms on VDIV with no switch attached), so VDIV itself is not used for droop.
Ehold_div hold_div 0 vdiv8 0 1
Vleak_div hold_div vdiv_copy 0
Ehold_b0 hold_b0 0 tb0_8 0 1
Vleak_b0 hold_b0 tb0_copy 0
Ehold_b1 hold_b1 0 tb1_8 0 1
Vleak_b1 hold_b1 tb1_copy 0
Ehold_b2 hold_b2 0 tb2_8 0 1
Vleak_b2 hold_b2 tb2_copy 0
Xcopy vmems8 vtop_copy vdiv_copy vg_copy tb0_copy tb1_copy tb2_copy tb3_copy sgate clear vdd 0 0 0 trim_on vdd 0 divider_switches

.csparam unit_cap={cap_carea*7.45*7.45 + 40e-18*4*7.45}
.csparam step={step} vref={vref}
.control
set num_threads=1
save v(vmems7) v(vdiv7) v(vmems8) v(vdiv8) v(vtop8) v(vmems9) v(vdiv9) i(Vleak_div) i(Vleak_b0) i(Vleak_b1) i(Vleak_b2)
tran 0.1u 100.22m 0 200u

* FIGURES
let t_clear = 5*step - 0.2u
let t_release = 6*step - 0.2u
let t_idle = 7*step
let t_hold = t_idle + 100m
let missing = 0
let vdiv_clear = 9
let vtop_clear = 9
let vdiv_release = 9
let vtop_release = 9
let vdiv_idle = 9
let vdiv_hold = 9
let leak = 9
let vdiv7_idle = 9
let vdiv9_idle = 9
meas tran vdiv_clear find v(vdiv8) at=t_clear > /dev/null
meas tran vtop_clear find v(vtop8) at=t_clear > /dev/null
meas tran vdiv_release find v(vdiv8) at=t_release > /dev/null
meas tran vtop_release find v(vtop8) at=t_release > /dev/null
meas tran vdiv_idle find v(vdiv8) at=t_idle > /dev/null
meas tran vmems_idle find v(vmems8) at=t_idle > /dev/null
meas tran vdiv_hold find v(vdiv8) at=t_hold > /dev/null
let leak_all = i(Vleak_div) + i(Vleak_b0) + i(Vleak_b1) + i(Vleak_b2)
meas tran leak avg leak_all from=t_idle to=t_hold > /dev/null
meas tran vdiv7_idle find v(vdiv7) at=t_idle > /dev/null
meas tran vmems7_idle find v(vmems7) at=t_idle > /dev/null
meas tran vdiv9_idle find v(vdiv9) at=t_idle > /dev/null
meas tran vmems9_idle find v(vmems9) at=t_idle > /dev/null
if vdiv_clear = 9 | vtop_clear = 9 | vdiv_release = 9 | vtop_release = 9
  let missing = 1
end
if vdiv_idle = 9 | vdiv_hold = 9 | leak = 9 | vdiv7_idle = 9 | vdiv9_idle = 9
  let missing = 1
end
if missing = 1
  echo "divider: a measure is missing"
  quit 1
end
let ratio = vmems_idle/vdiv_idle
let lsb_mv = 1e3*vref*(vmems9_idle/vdiv9_idle - vmems7_idle/vdiv7_idle)/2
let settle_mv = 1e3*max(abs(vdiv_clear), abs(vtop_clear))
let injection_mv = 1e3*(vdiv_release - vtop_release/ratio)
let vdiv_cap = ratio*32*unit_cap
let leakage_fa = 1e15*leak
let droop_mv = -1e3*leak*100m/vdiv_cap*ratio
echo "ratio = $&ratio"
echo "lsb_mv = $&lsb_mv"
echo "settle_mv = $&settle_mv"
echo "injection_mv = $&injection_mv"
echo "leakage_fa = $&leakage_fa"
echo "droop_mv = $&droop_mv"

* HOLD DRIFT
* VDIV's own charge over the 100 ms hold, referred to VMEMS, so the recovery of VMEMS after the sample
* does not count. Run again with a fifth of the maximum step: a drift that moves with the step is rounding.
let vmems_hold = 9
meas tran vmems_hold find v(vmems8) at=t_hold > /dev/null
if vmems_hold = 9
  echo "divider: a hold measure is missing"
  quit 1
end
let drift_coarse = 1e3*((vdiv_hold - vdiv_idle)*ratio - (vmems_hold - vmems_idle))
set coarse_value = $&drift_coarse
set ratio_value = $&ratio
set idle_value = $&t_idle
set hold_value = $&t_hold
tran 0.1u 100.22m 0 40u
let drift_coarse = $coarse_value
let ratio = $ratio_value
let t_idle = $idle_value
let t_hold = $hold_value
let vdiv_idle = 9
let vdiv_hold = 9
let vmems_idle = 9
let vmems_hold = 9
meas tran vdiv_idle find v(vdiv8) at=t_idle > /dev/null
meas tran vdiv_hold find v(vdiv8) at=t_hold > /dev/null
meas tran vmems_idle find v(vmems8) at=t_idle > /dev/null
meas tran vmems_hold find v(vmems8) at=t_hold > /dev/null
if vdiv_idle = 9 | vdiv_hold = 9 | vmems_idle = 9 | vmems_hold = 9
  echo "divider: a hold measure is missing"
  quit 1
end
let hold_drift_mv = 1e3*((vdiv_hold - vdiv_idle)*ratio - (vmems_hold - vmems_idle))
let hold_step_mv = abs(hold_drift_mv - drift_coarse)
echo "hold_drift_mv = $&hold_drift_mv"
echo "hold_step_mv = $&hold_step_mv"
.endc
.end
