.subckt cap_array VTOP VDIV VG TB0 TB1 TB2 TB3 VSS
* The drawn array is 7.45 um units (84.4 fF with fringe) in a common-centroid placement with a dummy ring.
* Each plate pair's units are one device here. Its w and l give exactly the summed area and perimeter of its
* units, so LVS merges the drawn units into it and the model charges the same fringe. Separate units on the
* floating VDIV each carry a 55 mOhm series resistor, whose rounding current drifted VDIV by tens of mV in
* a 100 ms hold.
* Every top plate (PLUS, TopMetal1 side) faces away from the substrate, so VDIV and VG carry none of the
* Metal5 plates' substrate parasitic.

* DIVIDER
XCTOP VDIV VTOP cap_cmim w=473.045u l=3.7546u   $ CTOP, 32 units
XCBOT VDIV VSS cap_cmim w=1143.563u l=3.7372u   $ CBOT, 77 units, mismatch samples centred on code 8 with the drawn wiring

* TRIM
XC0 VDIV TB0 cap_cmim w=7.45u l=7.45u           $ 1 unit
XC1 VDIV TB1 cap_cmim w=25.436u l=4.3641u       $ 2 units
XC2 VDIV TB2 cap_cmim w=55.608u l=3.9924u       $ 4 units
XC3 VDIV TB3 cap_cmim w=115.351u l=3.8493u      $ 8 units

* GATE TAP
* VG = VDIV / 4 less the pair's gate load, reset with VDIV.
XCX VDIV VG cap_cmim w=7.45u l=7.45u            $ CX, 1 unit
XCY VG VSS cap_cmim w=40.599u l=4.1013u         $ CY, 3 units
.ends cap_array
