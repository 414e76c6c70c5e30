* RAMP OF THE MEMS NODE FOR TRIM AND TRIP
* Parameters from the caller: code, v_refresh, t_hold, v_start, v_peak, v_end, slope.
.param t_ramp={t_hold+1m}
.param t_peak={t_ramp+(v_peak-v_start)/slope}
.param t_end={t_peak+(v_peak-v_end)/slope}

vdd vdd 0 {vdd}

* RESET, ONE REFRESH
* CLK runs two edges after RST_N rises and, for each request, to the fourth edge after the edge that samples
* REFRESH low, then stops (the port rule). Edges of 2 ns, as the cell library is characterised.
vrst rst_source 0 pwl(0 0 20u 0 20.002u {vdd})
vclk clk_source 0 pwl(0 0 50u 0 50.002u {vdd} 65u {vdd} 65.002u 0 80.5u 0 80.502u {vdd} 95.5u {vdd} 95.502u 0
+ 111u 0 111.002u {vdd} 126u {vdd} 126.002u 0 141.5u 0 141.502u {vdd} 156.5u {vdd} 156.502u 0 172u 0
+ 172.002u {vdd} 187u {vdd} 187.002u 0 202.5u 0 202.502u {vdd} 217.5u {vdd} 217.502u 0 233u 0 233.002u {vdd}
+ 248u {vdd} 248.002u 0 263.5u 0 263.502u {vdd} 278.5u {vdd} 278.502u 0)
vrefresh refresh_source 0 pwl(0 0 100u 0 100.002u {vdd} 130u {vdd} 130.002u 0)

* storage with its load
cstore vstore 0 33n
rload vstore 0 100meg
.ic v(vstore)={vstore_start}

* DOUBLER PINS
* The harvester is not attached on the tester, so both doubler pins are held at ground.
vp1 p1 0 0
vp2 p2 0 0

* tester drive of VMEMS
vmems_source vmems_drive 0 pwl(0 {v_refresh} {t_hold} {v_refresh} {t_ramp} {v_start} {t_peak} {v_peak} {t_end} {v_end})
rmems vmems_drive vmems 1k
cmems vmems 0 1n
.ic v(vmems)={v_refresh}
