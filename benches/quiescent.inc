* QUIESCENT BENCH CIRCUIT
* The caller sets the parameters code and clk_free, and includes the macro, its input wells and the harness.
vdd vdd 0 {vdd}

* RESET, ONE REFRESH
* With clk_free at 0 CLK runs two edges after RST_N rises and, for each request, to the fourth edge after the
* edge that samples REFRESH low, then stops (the port rule). With clk_free at 1 CLK runs at 32.768 kHz for the
* whole period, which the port table allows as well, and REFRESH is launched 1 us after a rising edge, as from a
* register on CLK. The unused pattern of each pair is held at 0 V. Edges of 2 ns, as the cell library is
* characterised.
.param stopped={vdd*(1 - clk_free)} running={vdd*clk_free}
.param period=30.517578u launch={50u + 1637*period + 1u}
* With clk_free at 0 the free pulse repeats after 1 s, so that it adds no time steps to the stopped run.
.param free_period={clk_free*period + (1 - clk_free)*1}
vrst rst_source 0 pwl(0 0 20u 0 20.002u {vdd})
vclk clk_stopped 0 pwl(0 0 50u 0 50.002u {stopped} 65u {stopped} 65.002u 0 80.5u 0 80.502u {stopped} 95.5u {stopped}
+ 95.502u 0 50011u 0 50011.002u {stopped} 50026u {stopped} 50026.002u 0 50041.5u 0 50041.502u {stopped} 50056.5u {stopped}
+ 50056.502u 0 50072u 0 50072.002u {stopped} 50087u {stopped} 50087.002u 0 50102.5u 0 50102.502u {stopped}
+ 50117.5u {stopped} 50117.502u 0 50133u 0 50133.002u {stopped} 50148u {stopped} 50148.002u 0 50163.5u 0
+ 50163.502u {stopped} 50178.5u {stopped} 50178.502u 0)
vclk_free clk_source clk_stopped pulse(0 {running} 50u 2n 2n {period/2 - 2n} {free_period})
* REFRESH needs real edges too. A step of zero rise time advanced the sequencer one state without a CLK edge.
vrefresh refresh_stopped 0 pwl(0 0 50000u 0 50000.002u {stopped} 50030u {stopped} 50030.002u 0)
vrefresh_free refresh_source refresh_stopped pwl(0 0 {launch} 0 {launch + 2n} {running} {launch + period} {running}
+ {launch + period + 2n} 0)

* VMEMS and VSTORE from one 3.0 V source, so that a closed switch moves no charge
vmems_source mems_rail 0 {vmems}
vmems_meter mems_rail vmems 0
vstore_meter mems_rail vstore 0

* The operating point starts from the reset state of VDIV and VG, which RST_N holds at t = 0, because gmin and
* source stepping can give up on the floating gate tap.
.ic v(xdut.vdiv)=0 v(xdut.vg)=0
