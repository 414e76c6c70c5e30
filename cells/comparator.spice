.subckt comparator VDIV VG VREF ITAIL ISTAGE IHYST TRIP VDD VSS

* INPUT PAIR
* Bulk-driven, gates at VSS, so the common source sits one VSG above ground and follows the lower well.
* The kit's lv PMOS leaks about 2.2 pA per um of W from its well to its drain and source at fast_hot, whatever
* the area, so each side is one narrow device. W/L of 0.03 puts VSG near 0.2 V at fast_hot with VDIV grounded,
* 3 um2 keeps the pair's share of offset near 13 mV sigma at VDIV.
xa MIRROR VG ITAIL VDIV sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.26u pd=1.26u   $ 0.68 pA into VDIV at fast_hot
xb OUT VG ITAIL VREF sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.26u pd=1.26u   $ own n-well at VREF

* HYSTERESIS CURRENT
* IHYST (about 60 pA from the bias mirror) joins the diode side before the decision and the output side after
* it, so both thresholds move apart by IHYST over gmb. The hysteresis depends on this one current, not on a
* load ratio near one.
* Thin-oxide switches leak about 1 nA when off and would short OUT to MIRROR, so both are hv devices.
xtolow MIRROR DECIDEB IHYST VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtohigh OUT DECIDE IHYST VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* MIRROR LOAD
* W/L of 1/300 keeps the off leakage of thin oxide near 60 pA at fast_hot, far below 1 nA.
xlm MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlo OUT MIRROR VSS VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SECOND STAGE
* A copy of the load unit at the load's own current (1 nA from the mirror) pulls ISTAGE down exactly when
* OUT reaches MIRROR, so the decision sits at the pair's balance even where the load is barely saturated
* (fast_hot). A stage of higher current density trips in the load's triode tail and added 40 mV there.
xs1 ISTAGE OUT VSS VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT
xinvp DECIDE ISTAGE VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u   $ long L limits crowbar on slow edges
xinvn DECIDE ISTAGE VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u
xdecp DECIDEB DECIDE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u
xdecn DECIDEB DECIDE VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u
xdrvp TRIP DECIDEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ drives the pin and the level shifter
xdrvn TRIP DECIDEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends comparator
