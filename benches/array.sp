cap_array trim step and gate tap ratio

* Small-signal gain from VTOP to VDIV at two trim codes. The trip point at VMEMS is VREF over that gain, so the
* difference between codes 9 and 8 is the step that TB0 gives. Open trim plates float as they do behind an open
* switch, with a 1 TOhm path to ground for the operating point only.
.param rsource=1k rfloat=1T

* CODE 8
Vtop8 top8 0 dc 0 ac 1
Rtop8 top8 vtop8 {rsource}
X8 vtop8 vdiv8 vg8 tb0_8 tb1_8 tb2_8 tb3_8 0 cap_array
Rdiv8 vdiv8 0 {rfloat}
Rvg8 vg8 0 {rfloat}
Rb0_8 tb0_8 0 {rfloat}
Rb1_8 tb1_8 0 {rfloat}
Rb2_8 tb2_8 0 {rfloat}
Rb3_8 tb3_8 0 {rsource}

* CODE 9
Vtop9 top9 0 dc 0 ac 1
Rtop9 top9 vtop9 {rsource}
X9 vtop9 vdiv9 vg9 tb0_9 tb1_9 tb2_9 tb3_9 0 cap_array
Rdiv9 vdiv9 0 {rfloat}
Rvg9 vg9 0 {rfloat}
Rb0_9 tb0_9 0 {rsource}
Rb1_9 tb1_9 0 {rfloat}
Rb2_9 tb2_9 0 {rfloat}
Rb3_9 tb3_9 0 {rsource}

.csparam vref={vref}
.control
set num_threads=1
save vtop8 vdiv8 vg8 vtop9 vdiv9
ac lin 1 1k 1k

* FIGURES
let gain8 = vm(vdiv8)/vm(vtop8)
let gain9 = vm(vdiv9)/vm(vtop9)
let lsb = 1e3*vref*(1/gain9 - 1/gain8)
let k = vm(vg8)/vm(vdiv8)
let trip8 = vref/gain8
echo "lsb = $&lsb"
echo "k = $&k"
echo "trip point at code 8, not judged: $&trip8 V"
.endc
.end
