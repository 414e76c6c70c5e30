* clear_edge: forward bias of the input pair over the CLEAR edge of a refresh with the MEMS node at 3.0 V
.include ../cells/henmark_trip.spice
.include ../cells/input_wells.spice
.include harness.inc
.param code=8 clk_free=0
.include quiescent.inc
* gmin and abstol at 1e-15 so that no junction on VDIV carries a simulator current
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15

.control
set num_threads=1
save v(xdut.itail) v(xdut.vdiv)
let worst_bias = -1
* Codes 7, 8 and 9 around the nominal die's code, the largest judged.
foreach trim_code 7 8 9
  alterparam code = $trim_code
  reset
  tran 50u 50.2m 0 200u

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
    echo "clear_edge: a forward bias measure is missing"
    quit 1
  end
  if vdiv_before lt 0.5 | vdiv_low gt 0.01
    echo "clear_edge: CLEAR did not rise inside the forward bias window"
    quit 1
  end
  let bias_mv = 1e3*bias
  echo "clear_forward_bias_code$trim_code = $&bias_mv"
  if bias_mv gt worst_bias
    let worst_bias = bias_mv
  end
end
echo "clear_forward_bias_mv = $&worst_bias"
.endc
.end
