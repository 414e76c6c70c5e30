* ramp: harvest cycles of the whole macro as VMEMS is charged through the set point
.include ../cells/henmark_trip.spice
.include ../cells/input_wells.spice
.include harness.inc
.param code=8 vstore_start=2.0
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15

vdd vdd 0 {vdd}

* RESET
* CLK runs two edges after RST_N rises and, for each request, to the fourth edge after the edge that samples
* REFRESH low, then stops (the port rule). Edges of 2 ns, as the cell library is characterised.
vrst rst_source 0 pwl(0 0 20u 0 20.002u {vdd})
vclk clk_source 0 pwl(0 0 50u 0 50.002u {vdd} 65u {vdd} 65.002u 0 80.5u 0 80.502u {vdd} 95.5u {vdd} 95.502u 0)
vrefresh refresh_source 0 0

* storage with its load
cstore vstore 0 33n
rload vstore 0 100meg
.ic v(vstore)={vstore_start}

* DOUBLER PINS
* The harvester is at rest, so both doubler pins are held at ground. D3 then blocks the
* whole of VMEMS, its worst reverse bias.
vp1 p1 0 0
vp2 p2 0 0

* VMEMS reservoir charged by a constant current
cmems vmems 0 1n
imems 0 vmems 20n
.ic v(vmems)=2.7

.control
set num_threads=1
save v(vmems) v(xdut.hgate) v(trip)
tran 5u 40m 0 20u

* CYCLE COUNT
let gate_low = v(xdut.hgate) lt 0.5*v(vmems)
let points = length(time)
let cycles = 0
let index = 1
while index lt points
  if gate_low[index] gt gate_low[index-1]
    let cycles = cycles + 1
  end
  let index = index + 1
end
let vmems_peak = vecmax(v(vmems))
echo "cycles = $&cycles"
echo "vmems_peak_v = $&vmems_peak"
.endc
.end
