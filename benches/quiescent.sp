* quiescent: power from the 1.2 V rail and the MEMS node at 3.0 V over one refresh period
.include ../cells/henmark_trip.spice
.include ../cells/input_wells.spice
.include harness.inc
.param code=8
* gmin and abstol at 1e-15 so that no junction on VDIV or the rails carries a simulator current
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15

vdd vdd 0 {vdd}

* RESET, ONE REFRESH
* CLK runs two edges after RST_N rises and, for each request, to the fourth edge after the edge that samples
* REFRESH low, then stops (the port rule). Edges of 2 ns, as the cell library is characterised.
vrst rst_source 0 pwl(0 0 20u 0 20.002u {vdd})
vclk clk_source 0 pwl(0 0 50u 0 50.002u {vdd} 65u {vdd} 65.002u 0 80.5u 0 80.502u {vdd} 95.5u {vdd} 95.502u 0
+ 50011u 0 50011.002u {vdd} 50026u {vdd} 50026.002u 0 50041.5u 0 50041.502u {vdd} 50056.5u {vdd} 50056.502u 0
+ 50072u 0 50072.002u {vdd} 50087u {vdd} 50087.002u 0 50102.5u 0 50102.502u {vdd} 50117.5u {vdd} 50117.502u 0
+ 50133u 0 50133.002u {vdd} 50148u {vdd} 50148.002u 0 50163.5u 0 50163.502u {vdd} 50178.5u {vdd} 50178.502u 0)
* REFRESH needs real edges too. A step of zero rise time advanced the sequencer one state without a CLK edge.
vrefresh refresh_source 0 pwl(0 0 50000u 0 50000.002u {vdd} 50030u {vdd} 50030.002u 0)

* VMEMS and VSTORE from one 3.0 V source, so that a closed switch moves no charge
vmems_source mems_rail 0 {vmems}
vmems_meter mems_rail vmems 0
vstore_meter mems_rail vstore 0

.control
set num_threads=1
save i(vdd) i(vmems_meter) i(vstore_meter) i(vref) v(trip) v(xdut.itail) v(xdut.vdiv)
let worst = 0
let worst_bias = -1
* Codes 7, 8 and 9 around the nominal die's code, the largest judged.
foreach trim_code 7 8 9
  alterparam code = $trim_code
  reset
  tran 50u 101m 0 200u
  meas tran i_vdd avg i(vdd) from=1m to=101m
  meas tran i_mems avg i(vmems_meter) from=1m to=101m
  meas tran i_store avg i(vstore_meter) from=1m to=101m
  meas tran i_ref avg i(vref) from=1m to=101m
  let power = 1e9*(vmems_value*(i_mems + i_store) - vdd_value*i_vdd - vref_value*i_ref)
  echo "power_code$trim_code = $&power"
  if power gt worst
    let worst = power
  end

  * CLEAR EDGE
  * The pair's common source less VDIV from 1.5 us before CLEAR rises until RELEASE ends. VDIV must still
  * be held at the window's start and grounded within it, or the edge fell outside the window.
  let source_to_well = v(xdut.itail) - v(xdut.vdiv)
  let bias = -9
  let vdiv_before = -9
  let vdiv_low = -9
  meas tran bias max source_to_well from=50040u to=50102u
  meas tran vdiv_before find v(xdut.vdiv) at=50040u
  meas tran vdiv_low min v(xdut.vdiv) from=50040u to=50102u
  if bias = -9 | vdiv_before = -9 | vdiv_low = -9
    echo "quiescent: a forward bias measure is missing"
    quit 1
  end
  if vdiv_before lt 0.5 | vdiv_low gt 0.01
    echo "quiescent: CLEAR did not rise inside the forward bias window"
    quit 1
  end
  let bias_mv = 1e3*bias
  echo "clear_forward_bias_code$trim_code = $&bias_mv"
  if bias_mv gt worst_bias
    let worst_bias = bias_mv
  end
end
echo "power_nw = $&worst"
echo "clear_forward_bias_mv = $&worst_bias"
.endc
.csparam vdd_value={vdd}
.csparam vmems_value={vmems}
.csparam vref_value={vref}
.end
