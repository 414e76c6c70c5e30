.subckt divider_switches VMEMS VTOP VDIV VG TB0 TB1 TB2 TB3 SGATE CLEAR RST_N TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* SERIES SWITCH
XS VTOP SGATE VMEMS VMEMS sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 3 V of gate drive, settles VTOP in ns

* RESETS
XT VTOP CLEAR VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long enough that its 3 V off state draws well under 1 pA from VMEMS
* Off current of the VDIV reset and of every open trim switch lands on VDIV, and at code 0 five of them must
* stay below 0.3 pA at 70 C. Thin-oxide devices leak about 1000 times more, so all five are long hv devices.
XR VDIV LATE_CLEAR VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ settles VDIV to 3 uV within one CLEAR period at slow_cold (bench divider)
XG VG LATE_CLEAR VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ gate tap, same leakage as XR

* LATE CLEAR
* XR and XG wait until XT has emptied VTOP (LATE_CLEAR is CLEAR with VTOP below about 0.48 V). Grounding VDIV
* while VTOP still fell coupled VDIV 95 mV below ground and forward-biased the parked input pair. VTOP's own
* fall now carries VDIV to within a few mV of ground, and the wait tracks XT at every corner without a delay
* element. All eight are thick-oxide, because VTOP reaches 3.3 V.
* During reset XR and XG follow CLEAR at once. At power-up VTOP may have leaked up to VMEMS while VDIV leaked
* to ground, and waiting for VTOP would then drive VDIV far below ground.
xinvp CLEARB CLEAR VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ minimum, drives two small gates
xinvn CLEARB CLEAR VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ minimum, drives two small gates
xlatep1 LATE_TOP VTOP VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ weak against xlaten2, for a low VTOP threshold
xlatep2 LATE_CLEAR CLEARB LATE_TOP VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ minimum, the weak xlatep1 sets the pull-up
xlatep3 LATE_TOP RST_N VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ minimum, only lifts LATE_TOP during reset
xlaten1 LATE_CLEAR CLEARB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ minimum, only two small gates to discharge when CLEAR falls
xlaten2 LATE_CLEAR VTOP LATE_BOTTOM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ wide, pulls the VTOP threshold down from about 0.6 V to 0.46 to 0.50 V
xlaten3 LATE_BOTTOM RST_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as wide as xlaten2, so that it barely moves the threshold

* TRIM SWITCHES
XK0 TB0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 39 fA off at ff and 70 C
XK1 TB1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 39 fA off at ff and 70 C
XK2 TB2 TRIM2 VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 39 fA off at ff and 70 C
XK3 TB3 TRIM3 VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 39 fA off at ff and 70 C
.ends divider_switches
