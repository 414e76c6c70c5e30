* startup: the harvest gate settles to the state VMEMS calls for after the 1.2 V rail comes up
.include ../cells/henmark_trip.spice
.include ../cells/input_wells.spice
.include harness.inc
.param code=8 vstore_start=2.0 vmems_start=2.8
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15

* rail ramped in 100 us, settled at 200 us
vdd vdd 0 pwl(0 0 100u 0 200u {vdd})

* reset held until 250 us, two CLK edges into IDLE, then CLK stopped
vrst rst_source 0 pwl(0 0 250u 0 250.002u {vdd})
vclk clk_source 0 pwl(0 0 280u 0 280.002u {vdd} 295u {vdd} 295.002u 0 310.5u 0 310.502u {vdd} 325u {vdd} 325.002u 0)
vrefresh refresh_source 0 0

* storage with its load
cstore vstore 0 33n
rload vstore 0 100meg
.ic v(vstore)={vstore_start}

* MEMS node held below or above the set point
vmems_source mems_drive 0 {vmems_start}
rmems mems_drive vmems 1k
cmems vmems 0 1n

.control
set num_threads=1
save v(vmems) v(xdut.hgate) v(vdd) v(trip)
let worst = 0
* Below the set point the gate must stay at VMEMS, above it the gate must fall and stay low.
foreach level 2.8 3.2
  alterparam vmems_start = $level
  reset
  tran 5u 2.2m 0 10u
  let gate = v(xdut.hgate)
  let mems = v(vmems)
  let points = length(time)
  let last_wrong = 200u
  let index = 0
  while index lt points
    if time[index] ge 200u
      if $level gt 3.0
        if gate[index] gt 0.5*mems[index]
          let last_wrong = time[index]
        end
      else
        if gate[index] lt 0.5*mems[index]
          let last_wrong = time[index]
        end
      end
    end
    let index = index + 1
  end
  let settle = (last_wrong - 200u)*1e6
  if $level gt 3.0
    echo "settle_above_us = $&settle"
  else
    echo "settle_below_us = $&settle"
  end
  if settle gt worst
    let worst = settle
  end
end
echo "settle_us = $&worst"
.endc
.end
