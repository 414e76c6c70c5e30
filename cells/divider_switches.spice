.subckt divider_switches VMEMS VTOP VDIV VG TB0 TB1 TB2 TB3 SGATE CLEAR TRIM0 TRIM1 TRIM2 TRIM3 VSS

* SERIES SWITCH
XS VTOP SGATE VMEMS VMEMS sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 3 V of gate drive, settles VTOP in ns

* RESETS
XT VTOP CLEAR VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long enough that its 3 V off state draws well under 1 pA from VMEMS
* Off current of the VDIV reset and of every open trim switch lands on VDIV, and at code 0 five of them must
* stay below 0.3 pA at 70 C. Thin-oxide devices leak about 1000 times more, so all five are long hv devices.
XR VDIV CLEAR VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ settles VDIV to 3 uV within one CLEAR period at slow_cold (bench divider)
XG VG CLEAR VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ gate tap, same leakage as XR

* TRIM SWITCHES
XK0 TB0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 39 fA off at ff and 70 C
XK1 TB1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 39 fA off at ff and 70 C
XK2 TB2 TRIM2 VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 39 fA off at ff and 70 C
XK3 TB3 TRIM3 VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 39 fA off at ff and 70 C
.ends divider_switches
