.subckt clock_gate CLK HOLD GCLK VDD VSS

* NOR
* HOLD high holds GCLK high, and HOLD changes only while CLK is high, so GCLK passes whole CLK edges or none.
* All six devices are thick-oxide, because the gate is awake whenever VDD is, and a thin-oxide gate leaks
* nanoamps at ff and 70 C. HOLD's PMOS sits at VDD, so that with HOLD high CLK never charges the node between
* the two PMOS.
xnorp1 MID HOLD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, three times the NMOS
xnorp2 GCLKB CLK MID VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, three times the NMOS
xnorn1 GCLKB CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ minimum
xnorn2 GCLKB HOLD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ minimum

* DRIVER
* Edges of 0.8 to 2.2 ns into both flip-flops and their wire, inside the cells' characterised 2.5 ns.
xdrvp GCLK GCLKB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvn GCLK GCLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends clock_gate
