Level shifter into the VMEMS domain, loaded with the harvest switch

* Typical models and parameters for a run by hand. signoff replaces both with the corner's.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/level_shifter.spice
.include ../cells/harvest_switch.spice
.include ../cells/bias_mirror.spice
.param vdd=1.2 vmems=3.0 ibias=0.5e-9
.param powerup=0 edge=1u rise_at=2m fall_at=5m mems_ramp=1m rail_at=1.5m rail_ramp=100u
.param vdd_start={vdd*(1-powerup)} vmems_start={vmems*(1-powerup)}
.csparam vhalf={vdd/2}
.csparam mhalf={vmems/2}
.csparam rise_time={rise_at}
.csparam fall_time={fall_at}
.csparam rail_time={rail_at}

* Idle currents are judged here, so GMIN and ABSTOL go down to 1e-15.
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15

* SUPPLIES
* In the power-up run VMEMS rises first with the 1.2 V rail at 0, then the rail ramps.
vdd vdd 0 pwl(0 {vdd_start} {rail_at} {vdd_start} {rail_at+rail_ramp} {vdd})
vdd_shift vdd_shift 0 pwl(0 {vdd_start} {rail_at} {vdd_start} {rail_at+rail_ramp} {vdd})
vmems mems_source 0 pwl(0 {vmems_start} {mems_ramp} {vmems})
rmems mems_source vmems 10k
cmems vmems 0 1n
* The level shifter has its own VMEMS source, so its current is measured without the switch's.
vsense shift_mems 0 pwl(0 {vmems_start} {mems_ramp} {vmems})

* BIAS
ibias ibias 0 {ibias}
cibias ibias 0 1p
xbias ibias itail istage ihyst icas iout vdd 0 bias_mirror
citail itail 0 20f
cistage istage 0 20f
cihyst ihyst 0 20f
cicas icas 0 20f
ciout iout 0 20f

* INPUT
* A driver of the comparator's output size, its input a PWL with 1 us edges. In the
* power-up run the PWL follows the rail, so IN stays low.
vdrive drive 0 pwl(0 {vdd_start} {rail_at} {vdd_start} {rail_at+rail_ramp} {vdd}
+ {rise_at} {vdd} {rise_at+edge} {vdd*powerup} {fall_at} {vdd*powerup} {fall_at+edge} {vdd})
xdrvp in drive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrvn in drive 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xw_in in 0 cparasitic c=5f

* DEVICE
xshift in hgate vdd_shift shift_mems 0 level_shifter

* LOAD
vstore store_source 0 2.0
rstore store_source vstore 10k
cstore vstore 0 33n
xswitch vmems vstore hgate harvest_switch
xw_hgate hgate 0 cparasitic c=10f

.control
set num_threads=1

* SWITCHING
* delay_fall_us is IN rising to HGATE falling (switch on), delay_rise_us the reverse.
save v(in) v(hgate) i(vsense) i(vdd_shift)
tran 0.2u 7.5m 0 0.5u
meas tran in_rise when v(in)=vhalf rise=1
meas tran out_fall when v(hgate)=mhalf fall=1
meas tran in_fall when v(in)=vhalf fall=1
meas tran out_rise when v(hgate)=mhalf rise=1
if out_fall = 0 | out_rise = 0
  echo "lshift: HGATE did not switch"
  quit 1
end
let delay_fall_us = 1e6*(out_fall - in_rise)
let delay_rise_us = 1e6*(out_rise - in_fall)
echo "delay_fall_us = $&delay_fall_us"
echo "delay_rise_us = $&delay_rise_us"

* CROWBAR
let draw = -i(vsense)
let fall_end = rise_time + 300u
let rise_end = fall_time + 300u
meas tran peak_fall max draw from=$&rise_time to=$&fall_end
meas tran peak_rise max draw from=$&fall_time to=$&rise_end
let crowbar_na = 1e9*peak_fall
if peak_rise gt peak_fall
  let crowbar_na = 1e9*peak_rise
end
echo "crowbar_na = $&crowbar_na"

* CHARGE PER EDGE
* switch gate charge and fight current together, drawn from VMEMS
meas tran charge_fall integ draw from=$&rise_time to=$&fall_end
meas tran charge_rise integ draw from=$&fall_time to=$&rise_end
let charge_pc = 1e12*charge_fall
if charge_rise gt charge_fall
  let charge_pc = 1e12*charge_rise
end
echo "charge_pc = $&charge_pc"

* IDLE DRAW
* Printed once for each state, HGATE low (switch on) first, each 2 ms after its edge.
let rail = -i(vdd_shift)
meas tran mems_low avg draw from=4m to=5m
meas tran rail_low avg rail from=4m to=5m
meas tran mems_high avg draw from=6.5m to=7.5m
meas tran rail_high avg rail from=6.5m to=7.5m
let static_vmems_pa = 1e12*mems_low
let static_vdd_pa = 1e12*rail_low
echo "static_vmems_pa = $&static_vmems_pa"
echo "static_vdd_pa = $&static_vdd_pa"
let static_vmems_pa = 1e12*mems_high
let static_vdd_pa = 1e12*rail_high
echo "static_vmems_pa = $&static_vmems_pa"
echo "static_vdd_pa = $&static_vdd_pa"

* POWER-UP
* HGATE is judged from the moment VMEMS is up until 1.4 ms after the rail ramp.
alterparam powerup=1
reset
save v(hgate) v(vmems)
tran 0.5u 3m 0 2u
let settled = rail_time - 0.4m
meas tran powerup_out_v min v(hgate) from=$&settled to=3m
echo "powerup_out_v = $&powerup_out_v"
quit
.endc

.end
