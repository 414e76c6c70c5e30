# Design failures

Each note gives what was seen, its cause and the fix. Figures are from the schematic unless stated.

## Transients stop at the comparator's decision

The hysteresis bench and the whole-macro ramp stopped with "timestep too small" at a TRIP edge, whatever abstol, chgtol, reltol, maxord or gmin was set. Trapezoidal integration got further but rang on supply currents (plus and minus 3.8 uA on alternate steps in the quiescent bench) and let the charge on VDIV drift by 9 mV in 50 ms with VMEMS held, enough to trip the comparator falsely. Two circuit causes were found and removed. The slew capacitor on ISTAGE leaked gate current (next notes). The first harvest switch was nine hv PMOS in series, whose eight inner nodes float when it is off, and every ramp with it stopped at a decision while the same ramp with one 0.3u/90u device ran at all three corners. Every bench now uses gear integration (`method=gear reltol=1e-4`, in the sign-off options and in each deck), which shows neither ringing nor drift.

## Rising threshold 59 mV high at fast_hot

The first second stage was two 0.15u/150u thin-oxide NMOS in series at 0.25 nA. At fast_hot it conducted its whole bias with OUT at 0.05 V, below MIRROR (0.10 V), so it tripped in the load's triode tail where the first stage has a gain near one. The hysteresis bench gave 61.6 mV of hysteresis, +59 mV rising and -2 mV falling. Narrow devices also conduct about four times more per square than the 0.5u load at that corner. The second stage is now one copy of the load unit (0.5u/150u) at the load's own current (1 nA, four bias units), so it trips where OUT equals MIRROR. Hysteresis is 36.7, 35.1 and 50.7 mV at typical, slow_cold and fast_hot, thresholds centred within 11 mV. The cost is 0.9 nW of extra supply current.

## VDIV falls while VMEMS rises at fast_hot

In the first whole-macro ramp at fast_hot, VDIV fell from 0.72 to 0.57 V while VMEMS rose from 2.7 to 3.5 V, so the macro never tripped. The floating bottom plates of the open trim units fell with it. The cause was ngspice's default GMIN (1e-12 S across every junction), which drew about 90 pA from VDIV and its trim nodes at 0.7 V, a simulator current 100 times the real leakage. Every bench and the trim script now set `gmin=1e-15 abstol=1e-15`, in the sign-off options and in each deck, and the drift at fast_hot fell to the 3 pA that the divider and the comparator really leak.

## Second stage stalls at fast_hot

With gmin fixed, the fast_hot ramp still stalled with ISTAGE parked near 0.46 V and the DECIDE inverter at its threshold. The slew capacitor on ISTAGE was a thin-oxide PMOS (2u/3u) from VDD. At fast_hot its gate tunnelling current grows with the voltage across it, and it supplied the stage with enough extra current to hold ISTAGE at the inverter threshold. The capacitor is removed. The hysteresis bench then gives 30.9, 29.6 and 34.4 mV at typical, slow_cold and fast_hot, with thresholds centred within 6 mV at every corner.

## Current-starved level shifter stops the whole-macro operating point

The first level shifter (43 MOS, pull-ups mirrored from switched VBN banks) met a 20 nA crowbar target on its own bench, but its output is held high only by charge between edges. In the whole macro the operating point then failed at every corner (gmin and source stepping both gave up, and at slow_cold ngspice fell back to a point with VMEMS near 0 V). The level shifter is now a static latch of seven hv devices, a keeper among them, that sets OUT at VMEMS while VDD is absent, and the ramp runs at all three corners. Its fight current peaks at 0.3 to 0.7 uA for a few microseconds, and each edge draws 1.3 to 1.5 pC from VMEMS, switch gate charge included (bench lshift). Two refresh edges every 100 ms cost under 0.1 nW, so the 20 nA peak of the first plan was dropped as a target.

## Trip search stops at the TRIP edge with reltol 1e-4

With `method=gear reltol=1e-4` the production trim ramp at typical stopped with "timestep too small" at the first TRIP edge, so the trim script found no trip point. With `reltol=1e-5` the same ramp runs to the top at every code. Every deck, the trim script and the sign-off options now use `method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15`.

## Harvest bench stops at a CLK edge

The first transducer model drove its plate current as C dV/dt + V dC/dt, taking dV/dt from a 1 pF copy of its own terminal voltage. At the refresh, where CLK edges shrink the time step to femtoseconds, that derivative blew up and the harvest run stopped with "timestep too small" at 100.057 ms (node xmems.vsense). The transducer now keeps its charge Q as a state, integrated from the plate current, and drives V = Q / C(x), so nothing is differentiated. The harvest bench then runs all 20 periods at typical with 36 cycles.

## Injection sweep lands on the comparator's balance point

The DC sweep of VDIV found 1.08 pA at VDIV = 0.76 V at fast_hot, against 0.5 pA at its neighbours, because the operating point there sat on the comparator's unstable balance (the common source 40 mV off its value on either side). No input holds that point. VDIV is now ramped at 0.1 V/s and the current is averaged over each 10 mV (100 ms, one refresh period), so the decision's kickback counts as the charge it moves. The worst window is 0.69 pA at fast_hot. With the gate tap of revision A1 the ramp gave way to 100 ms holds of VDIV with a CLEAR before each, because a tap that is never reset droops to VSS over a long ramp.

## Trim ramps stop at a TRIP edge on some samples

Three of 20 mismatch samples stopped with "timestep too small" at the TRIP edge of the code 12 ramp, at node vmems or xdut.hgate. The same deck ran to the end with reltol 1e-6, with trapezoidal integration or with a 20 us maximum step, so the stop depends on the step sequence and not on the circuit. The trim script now runs such a ramp once more with reltol 1e-6 and fails if that stops too.

## Divider drift in long holds is a simulator error

In the trip bench at slow_cold, VDIV rose by 24 to 44 mV during the 100 ms hold, so in the refresh_2v85 case TRIP went high before the ramp began. The divider itself leaks 3 fA there (bench divider, from series meters). The drift changes sign and size with the maximum time step (+8.7 mV at 50 us, +1.4 mV at 10 us, -3.1 mV at 2 us, over 27 ms), and tolerances (reltol 1e-6, vntol 1e-9, abstol 1e-18) leave it unchanged. Its cause is the 55 mOhm series resistor inside each of the 142 cap_cmim units on VDIV. Each one adds a node with 18 S to VDIV, and the solution for the floating VDIV loses its last digits. With the same array built of ideal 84.4 fF capacitors, or of the kit's cmim_core capacitor without the resistor, the hold drifts by -0.01 mV, and with the resistor raised to 55 Ohm (a 4.6 ps time constant) by -0.17 mV. The error grows with the VDIV level, as a cancellation in the VDIV row of the matrix would. The first cut kept the kit's device in every bench, so its trip_corners figure at slow_cold carried this error.

Fix: each plate pair of the array is one cap_cmim in the schematic, whose w and l give exactly the summed area and perimeter of its units, and the drawn array is simulated from a merged extraction (tools/merge_units.py) in which parallel units between the same two nets are one device, with every parasitic capacitor kept. LVS merges parallel units by area and perimeter in the same way. Bench divider now runs its 100 ms hold at a maximum step of 200 us and of 40 us (row hold_step). On the schematic array at slow_cold the two drifts differ by 0.08 mV. What is left on the merged extraction is rounding noise near 1 mV through the seven series resistors still on VDIV: with 75 CBOT units the slow_cold drift was -0.27, -1.37, +0.41 and -0.32 mV at maximum steps of 200, 40, 8 and 1000 us (a change of 1.10 mV, over the row's 1 mV, and unchanged at reltol 1e-6), and with 77 units the change was 0.45 mV. On the unmerged extraction of the drawn array a one-off run at slow_cold gave +6.99 mV and -1.15 mV at the two steps, and on the merged extraction 0.04 mV apart. The trip bench at slow_cold then gave +9.7 mV in place of -150.1 mV (CBOT 77, comparator before its output-stage change).

## Delay five times over its limit

The delay bench gives 928, 1125 and 315 us at typical, slow_cold and fast_hot against 200 us. At 10 mV of overdrive the first stage has about 30 pA to slew OUT by 110 mV, and OUT carries the gate of the second stage, one 0.5u/150u load unit (about 0.2 pF). Smaller load units were tried, with the second stage always a copy of the load unit (hysteresis and delay benches, schematic):

| load and stage | delay slow_cold | rising threshold, typical to fast_hot | other |
|---|---|---|---|
| 0.5u/150u (kept) | 1125 us | 14.2 to 10.9 mV | |
| 0.15u/45u | 154 us | 13.4 to -18.0 mV | forward bias 390 mV at fast_hot, delay run stopped there |
| 0.3u/45u | 245 us | 13.4 to -1.8 mV | |
| 0.3u/30u | 159 us | 13.5 to -16.6 mV | |
| 0.3u/30u, stage cascoded from a replica bias | 160 us | 13.7 to 0.9 mV | 0.25 nA more bias, typical delay run found no falling threshold |
| 0.5u/150u load, 0.2u/60u stage | 243 us | 12.4 to -22.7 mV | |

Every size that meets 200 us moves the fast_hot trip point by 50 to 120 mV at VMEMS, against a trip_corners budget of 120 mV, and cuts the load area by eight or more, which raises the load's share of offset by about three. The first cut keeps the long load, and the delay row stays open.


Fix (revision A1 of the architecture): the pair's gates sit on a capacitive tap of VDIV (VG about VDIV/4, reset with VDIV), which lifts the common source by about 0.16 V at the trip point and makes room for a cascode on the load's output side, biased from a replica of four cascode units over four load units at 0.25 nA. OUT is loaded by a thick-oxide diode that always carries 0.25 nA plus the pair's difference current, and the second stage is two copies of that diode against 0.5 nA, so OUT moves by about 30 mV across a decision instead of being slewed. The load's diode side keeps its 0.5u/150u size, so the forward-bias bound with VDIV grounded is unchanged. Delay on the schematic became 117, 105 and 103 us at typical, slow_cold and fast_hot (delay bench, before the output-stage change).

## Harvest operating point fails at one corner or another

With VMEMS, P1, P2 and the transducer charge all given as initial conditions, the operating point of the harvest bench failed (gmin and source stepping both gave up) and ngspice fell back to a point with VMEMS near 0 V, so the run had no cycles. Each change moved the failure to another corner. Three causes were found. The transducer's charge node had no DC path, and an initial charge that differed from C(x) times the set voltage by 0.1 mV over-constrained the loop. The proof mass started exactly at the stop, where the stop force has a kink. P1 and P2 are tied only by blocking diodes. The bench now precharges VMEMS, P1, P2 and VSTORE from sources through switches that open at 10 us, the charge node has a 1e15 Ohm path and takes its charge from the operating point, and the mass starts 1 um short of the stop. A power-up with VDD ramped from 0 V was also tried and failed at slow_cold. The operating point now converges at all three corners without stepping, with 36, 34 and 37 cycles.

## Both hysteresis switches half on parked the decision

With IHYST steered by two hv NMOS switches on DECIDE and DECIDEB, the fast_hot comparator never tripped up to VDIV = 0.95 V (hysteresis bench, schematic). ISTAGE stopped at 0.46 V and DECIDE at 0.39 V, so both switches conducted and OUT (0.21 V) fed MIRROR (0.10 V) through them, a negative feedback that held the decision. One hv PMOS and one hv NMOS now share DECIDE, with IHYST's node above both OUT and MIRROR, so at most one of them conducts. Thin-oxide switches in the same places stopped the transient with "timestep too small" at node ibias, so both are hv devices.

## First inverter of L = 2 um parked DECIDE

With the first cut's 0.15u/2u inverter on ISTAGE, the quiescent bench at code 9 gave 57 nW, because DECIDE parked at mid-rail and the level shifter fought it. A thick-oxide first inverter made DECIDE and TRIP slow and stopped the quiescent bench at the refresh, and a stacked pair of lv NMOS parked again (12.6 nW at code 9). The first inverter was made short (0.15u/0.5u) and later became a Schmitt trigger (next note).

## Mismatch samples stop at a decision at reltol 1e-5

Six to eight of 20 hysteresis samples, and the nominal slow_cold delay triangle, stopped with "timestep too small" at node ibias at a decision, with no oscillation before it. At reltol 1e-6 every sample and corner ran, at about four times the CPU time, so the hysteresis and delay decks set reltol 1e-6 in their control blocks.

## Trim ramps fail their operating point on the floating tap

Two of 20 trim_mc samples stopped before the first time point ("Transient op failed", trouble at node xdut.vg): gmin and source stepping both gave up on the whole macro with the gate tap floating between CX and CY. Reset holds the sequencer in CLEAR, which grounds VDIV and VG, so the trim ramp gives both nodes that initial condition and the operating point converges. The same initial condition made the harvest bench fail its operating point at typical, so only the trim ramp carries it.

## Trim codes centred at 6 after extraction

With the drawn array the 20 trim_mc samples chose codes 4 to 10, centred near 6 instead of 8. The extraction puts 212 fF of wiring on VDIV (121 fF of it to VSS), about 2.5 units that the schematic did not have. CBOT went from 77 to 75 units. The four-copy second stage of 2u/1u thick-oxide devices then moved the whole distribution the other way: in the CI run the 20 samples chose codes 6 to 15, centred near 10, and the offset before trim spanned -231 to +131 mV at 3 sigma, outside the -200 mV end of the trim range. The copies sit at the switching level of ISTAGE, about 0.3 V more drain voltage than the diode they copy, so they carry a little more than four times IOUT and the stage trips early. CBOT went back to 77 units to centre the codes on 8.

## Gate tap ratio and trim step moved by the array's tracks

The first drawn array ran VG on a TopMetal1 line in the routing channel beside VDIV, and the tap ratio reached 0.290 at fast_hot (bench array, extracted, limit 0.30) from 14.9 fF between VDIV and VG. The trim step was 23.45 mV because the TB0 track coupled to VG and the substrate. VG moved to a Metal4 track in a channel widened from 6 to 8 um, and the tracks were reordered so that TB1 is TB0's only neighbour. The array bench then gave 0.261 to 0.263 and 25.30 to 25.36 mV.

## Quiescent power over its limit at one trim code

On the extracted core the quiescent bench gave 12.2, 8.1 and 6.0 nW at codes 7, 8 and 9. At code 8 the die sat just below its rising threshold and ISTAGE rested at 0.93 V, where the thin-oxide PMOS of the first inverter (0.15u/0.5u) conducted about 1.8 nA. At code 7 VDIV came back from each refresh 1.5 mV past the threshold, and ISTAGE crawled through mid-rail for about 0.5 ms. That inverter then drew 1 to 4 uA of crowbar, and the slow DECIDE behind it up to 11 uA more, about 0.46 nC each time. The first inverter is now a Schmitt trigger of thick-oxide devices (inputs 0.3u/0.6u, feedback 0.3u/40u), which stays off at every rest level of ISTAGE and snaps DECIDE, and the three codes give 6.5, 6.0 and 6.0 nW.

## Long Schmitt inputs slowed ISTAGE

A first Schmitt trigger had long inputs (0.3u/20u and 0.3u/4u) to bound the crowbar of a crawl. ISTAGE slews on roughly twice the pair's difference current (about 70 pA at 10 mV of overdrive), and their 14 um2 of thick gate oxide halved its slew rate (1.35 against 2.6 V/ms on the same step), so the delay at typical rose to 551 us on the extracted core. Inputs of 0.3u/0.6u have a twentieth of that gate area, and the delay came back to 267 and 293 us (rising and falling).

## Delay over its limit on the extracted core

The comparator met 117 us on the schematic, but with its drawn netlist the delay bench gave 267 and 293 us (rising and falling) at typical. At 10 mV of overdrive ISTAGE slews about 0.6 V on the stage's share of the pair's difference current, and the drawing had put 6.3 fF between the ISTAGE and OUT tracks. That capacitance returns ISTAGE's swing into OUT, where it is subtracted from the current that the stage copies mirror, so it counts once for each copy. A one-off run that deleted it from the extraction gave 187 and 209 us. The fix had three parts: a VSS track between OUT and ISTAGE and stage copies of 2u/1u instead of 4u/2u (194 and 217 us), four copies against 1 nA instead of two against 0.5 nA (176 and 192 us, 192 and 206 us at fast_hot), and a drawing in which the stage copies share one OUT riser on the far side of their ISTAGE drains, ISTAGE stays below the track band, and the bias mirror's ISTAGE track runs beside IBIAS rather than ITAIL and ICAS. ISTAGE then carries 6.0 fF of wiring in the comparator and 4.4 fF in the bias mirror, 0.37 fF of it to OUT, and the delay bench gave 113 and 121 us at typical, 111 and 116 us at slow_cold and 123 and 132 us at fast_hot (extracted core).

## Harvest bench stops at a decision at slow_cold

With the input wells' junction model on VDIV, the slow_cold harvest run stopped at 136 ms with "timestep too small" at a falling decision, with the trouble reported in that junction's model. The same run without the junction passed that point, and the run with it at reltol 1e-6 finished with 38 cycles in about 7 minutes. The harvest deck sets reltol 1e-6 in its control block.

## Planted hysteresis fault not seen by the extracted comparator

The planted fault that swaps the hysteresis switches' decision patched only cells/comparator.spice. Once the benches simulated the drawn comparator from its extraction, the patched schematic no longer reached any bench, and the fault run gave 27.9, 24.9 and 24.7 mV of hysteresis, so it was not caught. A designer's slip of this kind sits in both views, so the patch now changes the device table of layout/comparator_cell.py as well, and the fault rebuilds the layout. On that build the hysteresis bench at typical gave -0.003 mV after about 11 minutes.

## Schmitt hysteresis lengthened the falling delay

A second Schmitt trigger had 0.3u/1u inputs and 0.3u/20u feedback devices. Its own hysteresis at ISTAGE was about 130 mV, which ISTAGE had to cover on top of its swing, so the falling delay rose to 299 us at typical (extracted core). Feedback devices of 40 um cut that hysteresis to about 60 mV.

## Drawing slips caught by DRC and LVS

The first drawings had DRC errors that the kit's deck found: M4.b and M5.b in the array (a bus opening too close to a track, plate tabs too close to the plates below), M1.b at the inner corners of the bias mirror's tap ring, and NW.e1 around the tie in the comparator's thick-oxide PMOS well. Each was mended in the script. LVS found IHYST shorted to VDD in the comparator, where a track lengthened after the rows were assigned ran into the VDD track, so rows are now assigned on the drawn track lengths. The first doubler drawing had twelve M1.b errors at the corners of its tie rings, where the Metal1 of each side stopped 0.05 um short of the corner and left a 0.1 um notch. The ring metal is now drawn as one closed ring over the sides.

## Forward bias with VDIV grounded at ss and 70 C

The injection bench at the crossing ss, 1.08 V, 70 C (sensing core extracted) gave 286 mV of source-to-well forward bias while CLEAR grounded VDIV and VG, against 0.2 V at 70 C. With its gate and well at 0 V the VDIV-side device carries the whole 2 nA tail, and its VSG at ss is 286 mV. No gate bias can go below 0 V, so the tail must leave the pair while VDIV is grounded.

- First fix: an hv NMOS (xpark, 0.3u/1u) steers the tail into the load's diode side, gated by SGATE, the series switch's gate. The common source then sits at MIRROR, 188 mV at ss and 70 C (111 mV at fast_hot), and the mirror holds OUT low. A review of that change found two cases it missed. In IDLE with VMEMS below about 0.53 V, VDIV is near 0 V but SGATE is low, so the forward bias is 285 mV again (4.4 pA into VDIV). SGATE is only as high as VMEMS, so with VMEMS at 0.7 V the park let go and the forward bias was 272 mV through reset and RELEASE.
- Fix: xpark's gate is now a thick-oxide NAND of SAMPLE and VTOP inside the comparator. The tail is parked while SAMPLE is low or VTOP is below 0.58 to 0.76 V (DC sweeps at the corners), which is VDIV of about 0.16 to 0.2 V. VTOP rises only once the series switch has closed, so the pair leaves the park after VDIV is back. The whole macro on the schematic (refresh bench outside CI, ss, 1.08 V, 70 C) gave 188 to 190 mV through reset, RELEASE and IDLE with VMEMS at 0.3 V, and 166 to 198 mV with VMEMS at 0.7 V. The injection bench now also holds VDIV at 0 to 0.2 V, with VTOP at D times VDIV, and reports the worst forward bias of those holds.

## Offset spread beyond the trim range

With the second stage of four 2u/1u copies the offset before trim spanned -183 to +184 mV at VMEMS (trim_mc, 3 sigma of 20 samples, CI run, sensing core extracted), and the trim range is about +175 and -200 mV around code 8. The copies' threshold mismatch and their drain-voltage error against the output diode reach the input through the first stage's small gain at OUT. The hysteresis bench was run outside CI with mismatch on 20 seeds, on the extracted comparator with the five thick devices (diode and copies) at L of 1, 2 and 4 um. It gave 15.1, 13.6 and 12.2 mV sigma of the rising threshold at VDIV, and the delay bench gave 132, 149 and 159 us at fast_hot. The diode and copies are now 2u/4u, and trim_mc at typical then gave -95 to +110 mV (3 sigma, mean +7.5 mV, codes 5 to 11).

## VDIV undershoot at the CLEAR edge

A refresh run of the whole macro outside CI (schematic, VMEMS at 2.9 V) shows VDIV falling to -88 mV for a few microseconds when CLEAR rises, while the parked common source stays at MIRROR. The forward bias then peaks at 266 mV at ss, 1.08 V, 70 C for about 4 us and 207 mV at fast_hot, against 0.2 V. Before the park the peaks were about 90 mV higher. VDIV is grounded by XR before the top-plate reset XT has emptied VTOP, and VTOP's fall then couples VDIV below ground. No trip error follows, because XR removes the charge before RELEASE. Four sizes of the two resets were run at ss, 1.08 V, 70 C: XT 2u/2u (-46 mV, 223 mV), XT 4u/1u (-41 mV, 218 mV), XT 4u/1u with XR 0.3u/12u (-34 mV, 211 mV) and XR 0.3u/16u (-26 mV, 204 mV). The slow XR left VDIV 3 mV low after the refresh, which is 11 mV of trip error at VMEMS. The reset sizes were kept, and XR and XG now wait for VTOP instead.

The fix adds no sequencer state. XR and XG are driven by LATE_CLEAR, a thick-oxide gate in divider_switches, so they turn on only once XT has pulled VTOP below 0.46 to 0.50 V (DC sweeps at ss 0 C, ss 70 C, tt 27 C, ff 0 C and ff 70 C). VTOP's fall carries VDIV down with it, and XR removes only what is left. The wait follows XT's own speed at every corner, so it needs no delay element, no bias current and no margin over corners. XR and XG still let go at RELEASE, two gate delays after XT. With VTOP already low (VMEMS below the threshold, or the comparator benches, whose VTOP is grounded) LATE_CLEAR follows CLEAR at once.

We worked the edge through by hand first. At ss, 1.08 V, 70 C XT (0.5u/2u) empties the 2 pF or so at VTOP in a few microseconds, and when LATE_CLEAR rises VDIV is near VTOP/3.75, some 0.12 V. XR's time constant on the 10.6 pF of VDIV is about 15 times XT's on VTOP, so XR can take VDIV only a few mV below ground before VTOP is empty. The forward bias should then be MIRROR plus a few mV, near 190 mV at ss and 70 C and 115 mV at fast_hot. At slow_cold XT is slowest, but XR still has over 25 us of CLEAR on a VDIV that starts near 0.1 V instead of 0.8 V.

The first form waited on VTOP alone (a NOR of CLEARB and VTOP), and the startup bench then stopped at typical with "timestep too small" at 160 us (node xdut.sample). Its operating point has VDD at 0 V, VTOP leaked up to 3.19 V through the series switch while it is off, and VDIV at ground. When the power-up CLEAR emptied VTOP, nothing held VDIV, which was at -0.25 V and falling when the run stopped. With XR on CLEAR the same run reaches -0.195 V and recovers. The divider's charge is unknown during reset, so the gate now also takes RST_N, and LATE_CLEAR follows CLEAR at once while RST_N is low. The startup bench then gives 291.5 us at typical, as before.

A refresh run of the whole macro outside CI (VMEMS at 3.0 V, code 8, sensing core extracted) gave these figures at ss, 1.08 V, 70 C.

| resets | VDIV minimum | forward bias | VDIV at the end of CLEAR | VDIV after RELEASE |
|---|---|---|---|---|
| XR and XG on CLEAR (as before) | -95 mV | 281 mV | -3.5 uV | -0.26 mV |
| XR and XG on LATE_CLEAR | -3.7 mV | 189 mV | 0.18 uV | -0.35 mV |

The quiescent bench, with the measurement of row clear_forward_bias, gave the following (worst of codes 7, 8 and 9, `signoff sim`, sensing core extracted).

| corner | forward bias before | VDIV minimum before | forward bias after | VDIV minimum after |
|---|---|---|---|---|
| typical | 260 mV | -92 mV | 177 mV | -4.4 mV |
| slow_cold | 323 mV | -93 mV | 237 mV | -3.0 mV |
| fast_hot | 193 mV | -92 mV | 110 mV | -8.4 mV |
| ss_hot (crossing) | 274 mV | -97 mV | 187 mV | -5.9 mV |

The eight devices add under 0.01 nW of quiescent power at every corner. The startup bench gives 291.5, 316.2 and 284.3 us at typical, slow_cold and fast_hot, and the ramp gives 4, 4 and 3 cycles. At typical the trip bench gives -11.2 mV (53.8 mV at fast_hot), model_trip 0.52 mV, the harvest bench 39 cycles, delay 145 us and hysteresis 26.5 mV, which match the last CI run to the digits it printed except model_trip (0.41 mV there). Bench trim_mc and the other corners of trip, model and harvest were not run. On the divider bench (schematic) VDIV and VTOP settle to 0.006 uV at typical and 0.049 uV at slow_cold by the end of CLEAR (0.018 and 0.021 uV before), and the injection at RELEASE moves by under 4 uV. The forward bias is now the parked level, MIRROR above a grounded VDIV, at every corner. At slow_cold that level is 237 mV through the whole of CLEAR, edge or not (238 mV in the injection bench at ss and 0 C). The specification bounds the forward bias at 70 C, and by the diode law that level at 0 C injects about a thousand times less than 200 mV does at 70 C, so row clear_forward_bias bounds the edge at typical and fast_hot.

The quiescent bench's REFRESH first rose in zero time. At some codes and corners that step advanced the sequencer from IDLE to OPEN with no CLK edge, so CLEAR ran one period early and the edge fell outside the measured window (with the old resets, code 7 at typical gave 174 mV before this fix and 259 mV after it). REFRESH now has 2 ns edges like CLK, and the bench fails unless VDIV is still held at the window's start and grounded within it.

## Hold step moved by logic beside the divider

With the late clear in divider_switches the divider bench gave a hold_step of 1.30 mV at fast_hot, against 1 mV (0.38 mV before). The time steps were the same in both runs (495 and 2475 points over the hold), and VDIV's drift moved steadily with the step count. The late clear does not cause it. An inverter on CLEAR alone gave 0.16 mV, the inverter and one NMOS on its output gave 1.07 mV, and the whole gate with XR still on CLEAR gave 1.30 mV, although none of these nodes touches VDIV. Device order and sizes did not change the figure, and neither did vntol 1e-9, reltol 1e-7, chgtol 1e-20 or pivrel 0.1. With KLU the bench gives 0.44 mV with the gate and 0.40 mV without it. The rounding of the default sparse solver on the floating VDIV depends on the whole matrix, so the divider bench now uses KLU. It then gives 0.18, 0.22 and 0.44 mV at typical, slow_cold and fast_hot, and its ratio, trim step, settling, injection and leakage figures are unchanged to three digits.

## Harvest operating point fails at typical after the park

With the park's NAND in the comparator, the harvest bench at typical stopped at its first time point in a CI run ("timestep too small", gmin and source stepping gave up at the VDIV well's junction). The control block's reltol of 1e-6 applies to the operating point too, and the gate tap floats between CX and CY. The same deck converged without that reltol, with VDIV and VG given as initial conditions, or with them as node sets. The bench now gives VDIV and VG as 0 V initial conditions, which is the reset state that CLEAR holds at t = 0. The next CI run gave 39, 38 and 39 cycles.

## Stretch rows out of reach

The noise stretch row (300 uV) needs an input pair about 4 um wide, and at that width the pair's junctions inject 8.1 pA into VDIV at fast_hot against the injection row's 1 pA (schematic runs in the record "Input pair against the noise stretch row"). The quiescent stretch row (5 nW) sits below the floor of about 4.95 nW that the fixed tail and bench currents, the sequencer and the VMEMS draw leave before the second stage draws anything (record "Bias currents against the quiescent stretch row"). Both stay printed as missed. The design keeps its pair and bias currents.

## Harvest operating point fails with the extracted doubler

With the extracted doubler in the whole macro, the harvest bench at typical lost its operating point (gmin and source stepping gave up) and fell back to a transient one with VSTORE at 0.52 V and the harvest switch on. The run gave 20 cycles and a VSTORE gain of 414 mV, against 39 cycles and 36.7 mV with the schematic doubler on the same build (`signoff sim harvest --corner typical`, sensing core extracted). At slow_cold the extracted doubler gave 38 cycles and 21.1 mV. The cause is not in the doubler. The same deck without the extraction's six wiring capacitors converged, and so did the schematic doubler placed where the extraction stands in the netlist, so the bench's start depends on the order of the matrix. Extra initial conditions or node sets on VSTORE, VMEMS, P1 and P2 made it worse (the transient operating point failed too). The whole-macro benches keep the doubler's schematic, as they do for the level shifter, the switches and the sequencer, and the drawn doubler is judged by its own configuration (signoff/doubler.toml).

## Hysteresis bench without an operating point on the planted fault

After the late clear was added, the CI run of the planted fault hysteresis_switches_swapped gave -0.03 mV of hysteresis at slow_cold and fast_hot, but at typical the bench found no operating point (gmin and source stepping gave up, then "timestep too small"), so the run gave no value and the fault counted as not caught. The unfaulted bench ran at all three corners. The bench now starts LATE_CLEAR at VDD, the state that CLEAR high and a grounded VTOP hold at t = 0. On the faulty comparator it then gives -0.004 mV at typical, and the unfaulted bench gives the same 26.5, 25.2 and 29.7 mV as before (`signoff sim`, sensing core extracted).

## Quiescent power over its limit with CLK running

The port table lets CLK run all the time, but every bench stopped it outside the refresh windows. With CLK running at 32.768 kHz through the whole 100 ms period (bench quiescent, `signoff sim` at typical, sensing core extracted) the macro drew 8.87, 8.64 and 8.49 nW at codes 7, 8 and 9, against 6.96, 6.73 and 6.58 nW with CLK stopped. Both dfrbpq_1 flip-flops of the sequencer hung on the CLK wire, so their internal clock inverters switched on every edge while the sequencer waited in IDLE.

The flip-flops now take their clock from a clock gate outside the flow, a NOR of CLK and HOLD and a driver in six thick-oxide devices. The sequencer raises HOLD in IDLE while REFRESH is low, which holds GCLK high. It has become a counter that moves on at every edge it gets, and REFRESH reaches only HOLD. The same bench gives 6.88, 6.65 and 6.50 nW with CLK running and 6.88, 6.65 and 6.50 nW with it stopped, and the sequencer's Liberty sum fell from 1.47 to 1.39 nW.

- A gate of kit cells inside the flow would have put the sequencer's Liberty sum at 1502 pW or more, over its 1.5 nW budget, so the gate is a cell of its own.
- Synthesis first built HOLD from a nor2b_1 and one more inverter (1504 pW). The nand2b and nor2b cells are now left out, and one nor2_1 makes HOLD.
- The first constraints gave the gate's delay as a source latency of 1 to 3.5 ns. STA counted the spread as skew between the two flip-flops, repair added 30 hold buffers and detailed placement failed. The constraints now leave the delay out, because every path that the flip-flops launch has microseconds of slack.
- With the gate in place the quiescent bench found no operating point (gmin and source stepping gave up with the gate tap floating). It now starts from VDIV and VG at 0 V, the reset state.
- With CLK running the bench takes about 134 time points a period at its own tolerances. A chgtol of 1e-10, or a reltol of 1e-4 with a chgtol of 1e-11, cut that to about 50, but the flip-flops then skipped or repeated states at their edges, on the old sequencer and on the new one, so the bench keeps its tolerances and takes KLU, which saves about 40 % a time point. The three running codes take 15 to 20 minutes each, so the bench became a command that runs all six cases side by side (`python3 -m benches.quiescent`), and the CLEAR-edge forward bias moved to a deck of its own (clear_edge), so that the long runs happen at typical alone.

## Whole-macro operating point with the clock gate

Once the clock gate was in, the ramp bench found no operating point at typical and slow_cold. Gmin and source stepping gave up at the VDIV well's junction, and at slow_cold the transient operating point that ngspice fell back on left VMEMS at 0.8 V, so the ramp counted no cycle. An initial condition of 0 V on VDIV and VG fixed typical but not slow_cold. The gate closes a loop from the flip-flops' state through HOLD back to their clock. Reset holds the sequencer in CLEAR with CLK low at t = 0, so the harness now gives HOLD and GCLK node sets of 0 V, and the ramp converges by gmin stepping at all three corners with 4, 4 and 3 cycles (`signoff sim`, sensing core extracted).
