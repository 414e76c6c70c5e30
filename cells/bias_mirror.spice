.subckt bias_mirror IBIAS ITAIL ISTAGE IHYST ICAS IOUT VDD VSS

* Every branch is built of one unit (sg13_lv_pmos 2u/10u, 0.25 nA), repeated instead of m= so that
* each copy draws its own mismatch. Long L keeps the 1:4 ratio at 0.6 V of drain difference.

* REFERENCE DIODE
xref1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ 0.5 nA from the pin in two units
xref2 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* TAIL
xtail1 ITAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ eight units for 2 nA
xtail2 ITAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtail3 ITAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtail4 ITAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtail5 ITAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtail6 ITAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtail7 ITAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtail8 ITAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* SECOND STAGE SOURCE
xstage1 ISTAGE IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ four units, 1 nA, four times IOUT
xstage2 ISTAGE IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage3 ISTAGE IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage4 ISTAGE IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* CASCODE REPLICA
xcas ICAS IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ one unit, 0.25 nA

* OUTPUT STANDING CURRENT
xout IOUT IBIAS VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ one unit, 0.25 nA

* HYSTERESIS SOURCE
xhyst IHYST IBIAS VDD VDD sg13_lv_pmos w=2u l=44u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ L sets 32 mV of hysteresis at typical
.ends bias_mirror
