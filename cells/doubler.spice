.subckt doubler P1 P2 VMEMS VSS
* Each n-well is tied to its own cathode (gate and drain), so that no drain-to-well junction conducts
* while the diode blocks. The well of D1 follows P2 to about -0.35 V in every series phase and then
* injects into the substrate, so D1 is drawn inside its own substrate tie ring and an n-well collector ring on VMEMS.
* The ring is a wire of VMEMS with no device of its own.
XD1 P2 P2 VSS P2 sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u   $ 325 mV at 200 nA, typical
XD2 VSS VSS P1 VSS sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u   $ same size, reverse leakage grows with W
XD3 VMEMS VMEMS P2 VMEMS sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u   $ same size, well at VMEMS
.ends doubler
