* seq: synthesised refresh sequencer and its clock gate through reset and one refresh request, then the idle current
.include ../build/spice/refresh_seq.spice
.include ../cells/clock_gate.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
* gmin and abstol at 1e-15 so that no junction adds a simulator current to the idle figure
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15

* Edges of 2 ns stay inside the 2.5 ns input transition the Liberty characterises. With 10 ns
* edges trap stops at the RST_N edge, and gear at reltol=1e-4 and a 1 us step flips both
* flip-flops at a falling CLK edge, which a tighter reltol or step removes.
.param vdd=1.2 period=30.5176u half={period/2} rise=2n
.param t_boot=50u t_request=150u
.csparam vsupply={vdd}
.csparam period_value={period}
.csparam boot_edge={t_boot}
.csparam request_edge={t_request}

* SUPPLY AND DEVICE
vdd vdd 0 {vdd}
xgate clk hold gclk vdd 0 clock_gate
xdut gclk refresh rst_n sample clear hold vdd 0 refresh_seq

* OUTPUT LOADS
* level-shifter input and wire on SAMPLE, both reset gates and wire on CLEAR, wires of GCLK and HOLD
csample sample 0 10f
cclear clear 0 20f
cgclk gclk 0 5f
chold hold 0 5f

* RESET AND CLOCK
* RST_N rises at 20 us with two CLK edges after it. The request is sampled at t_request and CLK
* runs to the fourth edge after the edge that samples REFRESH low, then stops low.
vrst rst_source 0 pwl(0 0 20u 0 {20u+rise} {vdd})
vclk clk_source 0 pwl(0 0
+ {t_boot} 0 {t_boot+rise} {vdd} {t_boot+half} {vdd} {t_boot+half+rise} 0
+ {t_boot+period} 0 {t_boot+period+rise} {vdd} {t_boot+period+half} {vdd} {t_boot+period+half+rise} 0
+ {t_request} 0 {t_request+rise} {vdd} {t_request+half} {vdd} {t_request+half+rise} 0
+ {t_request+period} 0 {t_request+period+rise} {vdd} {t_request+period+half} {vdd} {t_request+period+half+rise} 0
+ {t_request+2*period} 0 {t_request+2*period+rise} {vdd} {t_request+2*period+half} {vdd} {t_request+2*period+half+rise} 0
+ {t_request+3*period} 0 {t_request+3*period+rise} {vdd} {t_request+3*period+half} {vdd} {t_request+3*period+half+rise} 0
+ {t_request+4*period} 0 {t_request+4*period+rise} {vdd} {t_request+4*period+half} {vdd} {t_request+4*period+half+rise} 0
+ {t_request+5*period} 0 {t_request+5*period+rise} {vdd} {t_request+5*period+half} {vdd} {t_request+5*period+half+rise} 0)

* REFRESH one cycle, changing 1 us after a CLK edge as a synchronous source would
vrefresh refresh_source 0 pwl(0 0 {t_request-period+1u} 0 {t_request-period+1u+rise} {vdd}
+ {t_request+1u} {vdd} {t_request+1u+rise} 0)

rrst rst_source rst_n 1k
rclk clk_source clk 1k
rrefresh refresh_source refresh 1k
crst rst_n 0 1p
cclk clk 0 1p
crefresh refresh 0 1p

.control
set num_threads=1
save v(sample) v(clear) i(vdd)
tran 100n 1m 0 100n
let last_time = time[length(time) - 1]
if last_time < 1m - 1n
  echo "seq: transient stopped at $&last_time s"
  quit 1
end

* LEVELS
* After reset, 10 us after each edge, and late in the idle hold, in the order CLEAR, RELEASE, IDLE,
* then OPEN, CLEAR, RELEASE and IDLE for the request.
compose want_sample values 0 0 1 0 0 0 1 1 1 1
compose want_clear values 1 0 0 0 1 0 0 0 0 0
let sequence_ok = 1
let index = 0
while index < length(want_sample)
  let t = 900u
  if index = 0
    let t = 10u
  end
  if index > 0 & index < 3
    let t = boot_edge + 10u + (index - 1)*period_value
  end
  if index > 2 & index < 9
    let t = request_edge + 10u + (index - 3)*period_value
  end
  let sample_level = -10
  let clear_level = -10
  meas tran sample_level find v(sample) at=$&t > /dev/null
  meas tran clear_level find v(clear) at=$&t > /dev/null
  if sample_level < -5 | clear_level < -5
    echo "seq: no level at $&t s"
    let sequence_ok = 0
  else
    if abs(sample_level - vsupply*want_sample[index]) > 0.1*vsupply
      echo "seq: SAMPLE $&sample_level V at $&t s"
      let sequence_ok = 0
    end
    if abs(clear_level - vsupply*want_clear[index]) > 0.1*vsupply
      echo "seq: CLEAR $&clear_level V at $&t s"
      let sequence_ok = 0
    end
  end
  let index = index + 1
end

* IDLE CURRENT
* CLK stops at about 318 us, so the window starts well after the last edge has settled.
let idle_current = 1
meas tran idle_current avg i(vdd) from=500u to=1m > /dev/null
if idle_current >= 0
  echo "seq: no idle current"
  quit 1
end
let idle_current_pa = -1e12*idle_current
echo "sequence_ok = $&sequence_ok"
echo "idle_current_pa = $&idle_current_pa"
quit
.endc
.end
