.subckt comparator VDIV VG VREF ITAIL ISTAGE IHYST ICAS OUT TRIP SAMPLE VTOP VDD VSS

* INPUT PAIR
* Bulk-driven, gates on the tap VG, so the common source sits one VSG above VG. With VDIV and VG grounded
* the pair is biased as with grounded gates. The kit's lv PMOS leaks about 2.2 pA per um of W from its
* well to its drain and source at fast_hot, whatever the area, so each side is one narrow device.
* 3 um2 keeps the pair's share of offset near 13 mV sigma at VDIV.
xa MIRROR VG ITAIL VDIV sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.26u pd=1.26u   $ 0.68 pA into VDIV at fast_hot
xb OUT VG ITAIL VREF sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.26u pd=1.26u   $ own n-well at VREF

* HYSTERESIS CURRENT
* IHYST (about 60 pA from the bias mirror) joins the diode side before the decision and the output side after
* it, so both thresholds move apart by IHYST over gmb.
* One PMOS and one NMOS share DECIDE, so IHYST's node sits above MIRROR and OUT and never links them.
* Two NMOS switches on DECIDE and DECIDEB were both half on at a slow edge, and OUT then fed MIRROR
* through them, a negative feedback that parked the decision. Thin-oxide switches stopped the transient
* at the decision, so both are hv devices.
xtolow MIRROR DECIDE IHYST VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtohigh OUT DECIDE IHYST VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* PARK
* With VDIV grounded (OPEN to RELEASE, or VMEMS below about 0.6 V) the pair would hold the common source
* one VSG above its well, 286 mV at ss and 70 C. PARK then steers the tail into the diode side, so the
* common source sits at MIRROR (188 mV there), the load stays biased for the next sample, and the mirror
* holds OUT low. PARK is asserted while SAMPLE is low or VTOP is below about 0.6 V. VTOP rises only once
* the series switch has closed, so the pair leaves PARK after VDIV is back.
xpark ITAIL PARK MIRROR VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ 6 fA off at fast_hot
xparkp1 PARK SAMPLE VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xparkp2 PARK VTOP VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ off hard with VTOP above VDD
xparkn1 PARK VTOP PARKN VSS sg13_hv_nmos w=0.3u l=40u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ weak, for a VTOP threshold of 0.58 to 0.76 V
xparkn2 PARKN SAMPLE VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* MIRROR LOAD
* The diode side keeps W/L of 1/300. A denser diode would lift the common source with VDIV grounded and
* forward-bias the VDIV well, and thin oxide leaks about 60 pA at fast_hot even at this size.
xlm MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlo CASC MIRROR VSS VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CASCODE
* Holds the output device at the diode's own VDS, so the mirror stays matched where the load is barely
* saturated (fast_hot, VDS near 0.09 V).
xcasc OUT ICAS CASC VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CASCODE BIAS
* ICAS (0.25 nA) runs through four cascode units and four load units in series, a quarter of the load's
* current at a quarter of its W/L, so the replica's bottom node equals MIRROR at every corner.
xrc1 ICAS ICAS RC1 VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrc2 RC1 ICAS RC2 VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrc3 RC2 ICAS RC3 VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrc4 RC3 ICAS RLOAD VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrl1 RLOAD RLOAD RL1 VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrl2 RL1 RLOAD RL2 VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrl3 RL2 RLOAD RL3 VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrl4 RL3 RLOAD VSS VSS sg13_lv_nmos w=0.5u l=150u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT DIODE
* IOUT (0.25 nA) keeps this diode conducting across a decision, so OUT moves by tens of mV and the
* first stage hands its difference current on instead of slewing OUT. Thick oxide puts OUT
* between the cascode's and the pair's saturation limits.
xdout OUT OUT VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND STAGE
* Four copies of the output diode against 1 nA, so the stage trips when the diode carries IOUT, at the
* pair's balance, and ISTAGE slews on four times the pair's difference current. The copies' gate-to-drain
* capacitance feeds ISTAGE's swing back into OUT as Miller current, so W stays at 2 um. L of 4 um rather
* than 1 um cuts the offset spread by a fifth (the copies' mismatch and their drain-voltage error) and
* costs about 25 us of delay.
xs1 ISTAGE OUT VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2 ISTAGE OUT VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 ISTAGE OUT VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4 ISTAGE OUT VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FIRST INVERTER
* ISTAGE rests tens of mV from a rail when the die sits just past a threshold, and on a small overdrive it
* crawls through mid-rail for up to a millisecond. A thin-oxide inverter leaked about 1.7 nA at such a rest
* and drew a few uA of crowbar during a crawl. The first inverter is therefore a Schmitt trigger of
* thick-oxide devices, which stay off at every rest level, and its feedback pair snaps DECIDE, so the
* thin-oxide gates behind it never sit half on.
xsn1 SINK ISTAGE VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ femtoamps at a 40 mV rest, 0.6 um for little gate on ISTAGE
xsn2 DECIDE ISTAGE SINK VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ stacked, so that xfn can lift SINK
xsp1 SOURCE ISTAGE VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ off at a rest 0.3 V below VDD
xsp2 DECIDE ISTAGE SOURCE VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ stacked, so that xfp can pull SOURCE down
xfn VDD DECIDE SINK VSS sg13_hv_nmos w=0.3u l=40u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ lifts SINK while DECIDE is high, long for 60 mV of hysteresis at ISTAGE
xfp VSS DECIDE SOURCE VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ pulls SOURCE down while DECIDE is low

* OUTPUT
xdecp DECIDEB DECIDE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u
xdecn DECIDEB DECIDE VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u
xdrvp TRIP DECIDEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ drives the pin and the level shifter
xdrvn TRIP DECIDEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends comparator
