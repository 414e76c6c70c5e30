bias_mirror tail current

* IBIAS comes from a current source with 1 pF of its own, as in the comparator's benches. ITAIL is held at the
* pair's common source near the trip point, then at 0.95 V to show the mirror's output conductance.
.param vtail=0.55 vtail_high=0.95

Vdd vdd 0 {vdd}
Ibias ibias 0 {ibias}
Cbias ibias 0 1p
Vtail itail 0 {vtail}
Vstage istage 0 0.6
Vhyst ihyst 0 0.3
Vcas icas 0 0.3
Vout iout 0 0.3
X1 ibias itail istage ihyst icas iout vdd 0 bias_mirror

.csparam vtail_high={vtail_high}
.control
set num_threads=1
save i(vtail) ibias
op
let tail = 1e9*i(vtail)
let vbias = v(ibias)
set tail_low = "$&tail"
set bias_voltage = "$&vbias"

* Each op opens a new plot, so the first point is carried over in variables.
alter vtail dc = vtail_high
op
let tail_high = 1e9*i(vtail)
let ratio = tail_high/$tail_low

* FIGURES
echo "tail_current = $tail_low"
echo "tail_current_high = $&tail_high"
echo "tail_ratio = $&ratio"
echo "ibias voltage, not judged: $bias_voltage V"
.endc
.end
