# henmark-trip datasheet

henmark-trip is a nanowatt harvest controller for an electrostatic MEMS vibration harvester, built as a hard macro on IHP SG13G2. It watches VMEMS, the high node of a Bennet doubler, through a trimmed capacitive divider (D = 3.75). When VMEMS rises through 3.0 V a bulk-driven comparator in weak inversion turns on a current-limited hv PMOS switch from VMEMS into a 33 nF storage capacitor, and it opens the switch again about D times its hysteresis lower. A small sequencer re-zeros the divider on every REFRESH request, so divider leakage never builds up for longer than one 100 ms period.

```
 MEMS C(x) and doubler capacitors (off chip)
      |P1 |P2
  [doubler]--VMEMS--+------------------------+------[harvest_switch]---- VSTORE
                    |                        |               ^ HGATE (VMEMS domain)
             [series switch]          [level_shifter x2]-----+
                    | VTOP                   ^ TRIP, SAMPLE (1.2 V domain)
             [cap_array + trim]--VDIV-->[comparator]--TRIP    <- VREF, IBIAS via [bias_mirror]
                    | reset switches
             [refresh_seq] <- REFRESH, RST_N                  TRIM[3:0] -> trim switch gates
                  ^ GCLK   | HOLD
             [clock_gate] <- CLK
```

## Blocks

| block | circuit | main sizes |
|---|---|---|
| doubler | three diode-connected sg13_hv_pmos, each n-well on its own cathode; drawn as four fingers each, D1 inside a substrate tie ring and an n-well collector ring at VMEMS | 20u/0.45u |
| cap_array | cap_cmim units of 7.45 um (84.4 fF): CTOP 32 units, CBOT 75 units, trim 1, 2, 4 and 8 units on VDIV, gate tap CX 1 unit (VDIV to VG) over CY 3 units (VG to VSS); drawn common-centroid in a ring of dummy units | 10.6 pF on VDIV, VG about VDIV/4 |
| divider_switches | hv PMOS series switch (well at VMEMS), hv NMOS resets on VTOP, VDIV and VG, a thick-oxide gate that holds the VDIV and VG resets off until VTOP is empty (except during reset), four hv NMOS trim switches driven straight from TRIM | resets 0.5u/2u (VTOP) and 0.3u/4u, trim switches 0.3u/8u |
| bias_mirror | lv PMOS units of 2u/10u (0.25 nA) mirrored from IBIAS: tail 8 units (2 nA), second stage 4 units (1 nA), cascode replica 1 unit, output diode 1 unit, hysteresis source 2u/44u; drawn as one interdigitated row | |
| comparator | bulk-driven lv PMOS pair with gates on the tap VG, each device in its own n-well; lv NMOS mirror load with a replica-biased cascode on its output side; OUT held by a thick-oxide diode at 0.25 nA; second stage of four copies of that diode against 1 nA; Schmitt trigger of thick-oxide devices and two inverters to TRIP; hysteresis current steered by the decision; tail parked in the load's diode side while VDIV is grounded | pair 0.3u/10u, load 0.5u/150u, stage 2u/4u |
| level_shifter | static hv latch powered from VMEMS, pull-ups current-starved by their 150 um channels, power-up keeper; used for HGATE and SGATE | pull-ups 0.3u/150u and 0.15u/150u |
| harvest_switch | one sg13_hv_pmos from VMEMS into VSTORE, well at VMEMS | 0.3u/90u, 3.17 MOhm (bench hswitch, schematic) |
| refresh_seq | two dfrbpq_1 flip-flops, two inv_1, one nand2_1 and two nor2_1 from rtl/refresh_seq.sv, through the kit's stock OpenROAD flow, simulated as transistors from the routed netlist; its state moves on at every GCLK edge, and HOLD is high in IDLE while REFRESH is low | 14.4 x 11.3 um core |
| clock_gate | thick-oxide NOR of CLK and HOLD and a driver, which hold GCLK high while HOLD is high | NOR PMOS 1u/0.45u, NMOS 0.3u/0.45u, driver 1u/0.45u and 0.5u/0.45u |

The first level shifter was a latch current-starved from switched bias banks. It held its output only by charge between edges, and the whole macro then had no operating point. The latch that replaced it is starved by channel length, not by a bias current, so its crossover current peaks at 0.28 to 0.69 uA for a few microseconds at each edge, and each edge draws 1.3 to 1.5 pC from VMEMS (bench lshift at the three corners, schematic). Two edges every 100 ms cost under 0.1 nW.

## Ports

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V | 1.08 to 1.32 V |
| VMEMS | inout | 0 to 3.3 V | doubler high node, watched and harvested |
| P1 | inout | -3.6 to 0.4 V | doubler node to the MEMS electrode |
| P2 | inout | -0.4 to 3.5 V | doubler node to the doubler capacitors |
| VSTORE | inout | 0 to 3.3 V | storage capacitor, 33 nF off chip, with its load |
| VREF | in | 0.8 V | set point reference, D x VREF = 3.0 V |
| IBIAS | in | 0.5 nA | bias current sunk from the pin |
| TRIM[3:0] | in | 1.2 V CMOS | static trim code, about 25 mV a step at VMEMS, 8 nominal |
| CLK | in | 1.2 V CMOS | 32.768 kHz, may run all the time or be stopped outside the windows below |
| REFRESH | in | 1.2 V CMOS | refresh request, synchronous to CLK (changes within 3 us after a rising edge), every 100 ms |
| RST_N | in | 1.2 V CMOS | asynchronous reset, active low |
| TRIP | out | 1.2 V CMOS | comparator decision, for production trim and status |

Off chip, C1 (1 nF) runs from VMEMS to VSS, the transducer from VMEMS to P1, and C2 (1 nF) from P1 to P2.

The P1 and P2 ranges are those printed by the harvest bench at the three corners (CI run, sensing core extracted), rounded outwards. P2 rises one diode drop above VMEMS while the doubler delivers charge. P2 and the n-well of the doubler's ground diode go up to 0.4 V below the substrate in every series phase, so that diode is drawn inside its own substrate tie ring and an n-well collector ring (see Doubler layout).

CLK and REFRESH must follow two rules, and CLK may be stopped at any other time:

- REFRESH is high for at least one CLK cycle. CLK runs until the fourth rising edge after the first edge that samples REFRESH low again. A request held for several cycles then restarts the sequence and still ends in IDLE.
- CLK runs for two rising edges after RST_N rises.

REFRESH comes from a register on CLK, so it changes only while CLK is high. A first request may also rise while CLK is stopped. A request that stays high into IDLE and then falls while CLK is low starts one more sequence at once, and the edges of the first rule complete it (logic bench, out-of-rule cases).

## Operation

The sequencer steps one CLK period at a time:

| state | series switch | resets | next |
|---|---|---|---|
| IDLE | on | off | OPEN when REFRESH is sampled high |
| OPEN | off | off | CLEAR |
| CLEAR | off | on | RELEASE (reset enters here) |
| RELEASE | off | off | IDLE |

The flip-flops take their clock from the clock gate, never from CLK itself. In IDLE with REFRESH low the sequencer raises HOLD, which holds GCLK high, so a CLK that keeps running moves no node inside the flip-flops. A request lowers HOLD, and the next rising CLK edge reaches the flip-flops and starts the sequence, which HOLD cannot stop before it is back in IDLE. HOLD rises only just after a rising edge (on the edge into IDLE, or when REFRESH falls), and falling HOLD only lowers GCLK, so GCLK carries no edge that CLK did not make.

The comparator runs throughout. CLEAR grounds VTOP at once, and VDIV and the gate tap VG once VTOP has fallen below about 0.48 V, so VTOP's fall carries VDIV to ground instead of below it. During reset all three are grounded together. From OPEN to RELEASE, and whenever VTOP is below about 0.6 V (VMEMS low in IDLE), the comparator's tail current is parked in the load's diode side. The common source then sits at the diode's level instead of one VSG above the grounded VDIV well, TRIP is low and the harvest switch is open. The park ends once VTOP has risen after the series switch closes, so VDIV is back before the pair takes the tail again. The harvest switch limits the current out of VMEMS, so VMEMS (1 nF) falls slowly enough for the comparator to reopen the switch near the falling threshold (about 2.88 V, from bench hysteresis, schematic).

With VSTORE at or above the falling threshold the switch stays closed, which is the storage-full state. The load must keep VSTORE below it. With VSTORE above VMEMS, charge flows back through the switch's drain-to-well diode, a small loss that breaks no row.


## Trim program

Each die is trimmed once, at test, at 27 C with VDD at 1.2 V, VREF at 0.8 V and IBIAS at 0.5 nA. TRIM[3:0] is then held static by the system (fuses or a register outside the macro). The program is the one that `trim/production.py` runs on the transistors in the benches trim_mc and trip.

1. Set TRIM to 8 and hold VMEMS at 2.75 V through one refresh (OPEN, CLEAR, RELEASE, IDLE), then for 1 ms.
2. Ramp VMEMS at 5 V/s to 3.3 V and take VMEMS at the rising edge of TRIP.
3. Repeat both steps at code 12.
4. Take the step per code from the two trip points, predict the trip point of every code on that line, and program the code whose prediction lies nearest 3.0 V.

| trim figure | value | source |
|---|---|---|
| step at VMEMS | 25.3 mV a code (22.5 to 27.5 mV allowed) | bench array, sensing core layout, CI run |
| shift of the trip point from code 8 | -200 to +175 mV | codes 0 to 15 at 25 mV a step |
| offset before trim | -109 to +175 mV, 3 sigma | bench trim_mc, 20 mismatch samples, extracted core, CI run at 099d829 |
| trip point after trim | within 14.0 mV of 3.0 V, codes 3 to 11 | bench trim_mc, same run |
| dies trimmed to within 40 mV | 0.999994 | `python3 -m model.trim_yield` on the spread above |

A code higher by one adds one unit of capacitance from VDIV to ground, so it raises the divider ratio and the trip point. The trip point read on the ramp lies past the static threshold by the comparator's lag on that ramp, about 2 mV at VDIV (section Python model), and the trim takes the lag in with the offset.

## Layout

The sensing core is drawn by `layout/sense_core.py` (gdstk), which places the kit's PCells one device at a time and wires them by hand. Each cell has its ports labelled on metal, and `signoff/sense_core.toml` checks it with the kit's KLayout DRC deck, Magic extraction and Netgen LVS.

| cell | size | content |
|---|---|---|
| cap_array | 187.9 x 112.5 um | 128 active units (8 x 16) at a 9.65 um pitch inside a ring of 52 dummy units. Every group of two or more units is common-centroid, CX and the TB0 unit sit at the centre. VDIV stays on TopMetal1, the trim and tap plates reach their pins on Metal4 tracks in a central channel. |
| bias_mirror | 58.3 x 52.0 um | one row of 16 units in a shared n-well, interdigitated so that reference, tail and stage share a centroid, a dummy at each end, the 2u/44u hysteresis source beside the row |
| comparator | 268.3 x 36.4 um | the two input devices mirror-symmetric, each alone in its n-well (0.92 x 12.13 um, tap at the outer end); the load pair split in halves and placed ABBA between dummies, the replica stack beside it; thick-oxide devices under one ThickGateOx region; ISTAGE kept below the track band and away from OUT |

The three cells are shown together at one scale below (`make snapshot`, the drawn GDS placed side by side by `layout/sense_core_view.py`, array top left, mirror top right, comparator below).

![sensing core, the three cells at one scale](sense_core_view.png)

![cap_array](cap_array.png)

![bias_mirror](bias_mirror.png)

![comparator](comparator.png)

The extracted array is simulated from `build/merged/cap_array.spice`, in which the parallel units of each plate pair are one cap_cmim with their summed area and perimeter. The kit's cap_cmim carries a 55 mOhm series resistor in each unit, and 142 of them on the floating VDIV made the 100 ms hold drift by tens of mV in ngspice. The two input wells' junctions to the substrate are added to every bench from their drawn size (`cells/input_wells.spice`, the kit's ddnwpsub model), because the extraction carries no such device. At ff and 70 C they leak about 0.3 pA from VDIV and add about 15 fF (a one-off run of the kit's model alone at 0.8 V).

## Doubler layout

`layout/doubler_cell.py` draws the doubler from the kit's hv PMOS PCell. Each diode is folded into four fingers of 5u/0.45u, so it keeps the schematic's 20u/0.45u, and sits alone in its n-well with a well tie on its cathode. A poly bar above the fingers joins the gates, and Metal1 ties the bar to the drains and the well tie. The ground diode D1 sits at the west end inside a p+ substrate tie ring on VSS, which lies inside an n-well collector ring on VMEMS. D2 and D3 are placed east of it, and a second substrate tie ring on VSS encloses the whole cell (33.6 x 23.3 um). The two tie rings are joined on Metal2 across the collector ring. `signoff/doubler.toml` checks the cell with the kit's DRC deck and LVS and simulates its extraction.

![doubler](doubler.png)

In every series phase D1 pulls P2 and its own well below the substrate, down to -0.392 V at slow_cold in bench doubler_pump. The well's junction to the substrate then injects electrons, and the collector ring must take them up before they reach another well, above all the comparator's input wells on the floating VDIV. We bias the ring from VMEMS and not from VDD for two reasons:

- VMEMS is present whenever the doubler pumps, with or without VDD, and the doubler keeps its four ports with no 1.2 V wire into the MEMS domain.
- The collected current comes from the harvested node and never from the 1.2 V rail on which the 8 nW budget is measured.

The macro's floorplan, which lies outside these cells, must place the doubler with its D1 end away from the sensing core.

We budget the collected current as the whole junction current of the D1 well, as if the ring caught every electron. Bench doubler_well holds P2 at -0.39 V at every corner and divides that junction current by the current of D1 itself at the same bias, from the extracted doubler. The junction is the kit's ddnwpsub model at the drawn area and perimeter (`cells/doubler_wells.spice`, 37.62 um2 and 25.2 um for D1). The layout script stops if those figures differ from the drawing by more than 1%. The share may be at most 1%. In each period D1 carries 0.37 nC while the doubler delivers 0.21 nC into VMEMS (a run of doubler_pump at typical with an ammeter in the anode of D1, schematic, outside CI), so 1% of the charge in D1 is under 2% of the harvest current. In the harvest bench, which delivers about 23.5 nA into VSTORE at typical, that is about 0.4 nA taken from VMEMS.

| row | bench | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| doubler_reverse | doubler_dc | at most 30 pA |  | 0.038 | 127.9 | missed, out of reach |
| doubler_forward | doubler_dc | at most 350 mV at 200 nA |  | 389.0 | 237.6 | missed, out of reach |
| doubler_gain | doubler_pump | 1.5 V to 3.0 V within 700 ms | 206.6 | 224.0 | 180.4 | met |
| collected_share | doubler_well | at most 1 % | 0.088 | 0.038 | 0.455 | met |
| wide_line_space | wide_space | 0 violations | 0 |  |  | met |

The figures come from `signoff run signoff/doubler.toml` (SIGNOFF OPEN, DRC clean, LVS match, extracted doubler), run outside CI when the layout was added. The CI run at 099d829 gave the same figures to the digits of the Results table. At fast_hot the D1 well carries 51.7 nA against 11.4 uA in D1. The collector ring and the D3 well leak 1.55 pA from VMEMS at 3.3 V at fast_hot and 0.009 pA at typical.

- The folded diodes have less drain junction than the schematic's single finger, so the extracted doubler leaks 127.9 pA at fast_hot against 193.9 pA in the schematic. Both stay far over 30 pA, and the two diode rows stay open as in the whole macro (section Open rows).
- The cell holds no N+ outside a well, so the LU.b script is not run on it.
- The whole-macro benches simulate the doubler's schematic, as they do for the other blocks outside the sensing core. With the extracted doubler in place, the harvest bench lost its operating point at typical (design failure notes).
- The doubler's well junctions are not added to the whole-macro benches. The D1 well only adds to D1's own forward current, and the ring's leakage at typical is far below what the quiescent row can show.

## Sequencer

The sequencer goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2), synthesis included, with the settings in `flow/`. `make logic` writes the final design's netlist with its fill cells and turns it into SPICE of the kit's cells, and the whole-macro benches simulate that netlist as transistors. The flow runs on one thread, so its result repeats exactly, in about a minute.

- Synthesis keeps the Gray state code (no fsm pass) and may use only flip-flops without QN and cells of drive strength 1, because stronger cells leak in proportion to their size and buy nothing at 32 kHz. The nand2b and nor2b cells are left out as well. Synthesis had built HOLD from a nor2b_1 and an extra inverter (1504 pW in all), where one nor2_1 does.
- No port buffers and no clock tree. The tree builder put three buf_1 (330 pW) on the two flip-flops, so the clock is removed while it runs and both flip-flops hang on the GCLK wire. The flow reports a skew of 0.00 ns between them.
- Hold repair aims 20 ps above zero. A larger margin only adds delay cells of 400 pW each.
- Empty sites take fill_1 and fill_2, which hold no devices. Decap cells break M1.b.

The clock gate (`cells/clock_gate.spice`) stands outside the flow, between the CLK pin and the flip-flops. It is six thick-oxide devices, because it is awake whenever VDD is, and thin-oxide cells leak nanoamps at ff and 70 C. A gate of kit cells inside the flow would have taken the sequencer's Liberty sum to at least 1502 pW (a nor2_1 and an or2_1 added to the 1305 pW of the smallest counter and decode), over the 1.5 nW budget. Like the level shifters and switches, the gate is not drawn yet, and the whole-macro benches simulate its schematic. Its delay from the CLK source, through 1 kOhm and 1 pF, to GCLK is 1.1 to 3.2 ns, with edges of 0.8 to 2.2 ns into the two flip-flops and 5 fF of wire (a one-off run of the gate and two dfrbpq_1 at typical, ss 0 C, ff 70 C and ss 70 C, outside CI).

The constraints (`flow/constraint.sdc`) time GCLK at 30517.6 ns and leave out the gate's delay, because every path that the flip-flops launch has microseconds of slack. REFRESH comes from a register on the same CLK, so its input delay runs from 0 to 3000 ns, and it reaches only HOLD. HOLD must settle before CLK falls and may change only after CLK rises, so it carries an output delay of 0 against the falling edge for setup and against the rising edge for hold. RST_N is a false path, because after reset only one flip-flop changes on the first edge out of CLEAR, so a release too close to that edge can only add one period in CLEAR. SAMPLE, CLEAR and HOLD carry 10 fF, 20 fF and 5 fF, and every input has 2 ns edges.

Bench logic_flow reads the final design. It times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with OpenRCX parasitics and a 5% derate (early 0.95, late 1.05), and adds up the router's DRC markers, OpenROAD's antenna violations, slew, capacitance and fanout violations, and the markers of the kit's KLayout deck with its antenna rules on the final GDS. Density rules are left out of that run, because they are judged on the whole chip.

| sequencer, bench logic_flow | value |
|---|---|
| cells | 2 dfrbpq_1, 2 inv_1, 1 nand2_1, 2 nor2_1, 11 fill |
| core | 14.4 x 11.3 um, three rows, 80% used |
| block with its TopMetal1 and TopMetal2 power rings | 49.8 x 49.8 um |
| violations (routing DRC, antenna, slew, capacitance, fanout, KLayout DRC) | 0 |
| worst setup slack | 12258 ns, slow, REFRESH to HOLD against the falling edge |
| worst hold slack | 0.162 ns, fast, one flip-flop into the other |
| Liberty leakage at typical | 1.394 nW |

## Results

All figures in this table come from one CI run of `make check` at commit 099d829 (29 minutes on eight cores): `signoff run` on `signoff/henmark_trip.toml` (SIGNOFF OPEN, every open row on the pending list, all four planted circuit and logic faults caught), on `signoff/sense_core.toml` (SIGNOFF PASS, the layout fault caught) and on `signoff/doubler.toml` (SIGNOFF OPEN, only the two out-of-reach diode rows open). "Extracted core" means that comparator, bias_mirror and cap_array were simulated from their extraction (the array merged) and the other blocks from their schematic with estimated wire loads; "schematic" means that the bench holds no drawn block; "layout" marks the drawn core's own rows and "extracted doubler" the doubler's; "routed" is the sequencer's final design from the flow; "RTL" is the sequencer's testbench in Icarus. Each model_trip figure is the Python model's trip point less the transistors' (extracted core). Mismatch rows give the range of 20 fixed-seed samples at typical. Stretch rows gate nothing, and their records and those of the doubler rows show them out of reach (section Open rows).

| row | bench | limit | typical | slow_cold | fast_hot | netlist | run | status |
|---|---|---|---|---|---|---|---|---|
| function_typical | ramp | at least 1 cycle | 4 |  |  | extracted core | CI 099d829 | met |
| function_corners | ramp | at least 1 cycle | 4 | 4 | 3 | extracted core | CI 099d829 | met |
| harvest_cycles | harvest | at least 3 cycles in 20 periods | 39 | 38 | 39 | extracted core | CI 099d829 | met |
| startup | startup | at most 1000 us | 292 | 316 | 284 | extracted core | CI 099d829 | met |
| quiescent_power | quiescent | at most 8 nW, CLK stopped or running | 6.88 |  |  | extracted core | CI 099d829 | met |
| quiescent_power_stretch | quiescent | at most 5 nW (stretch), CLK stopped or running | 6.88 |  |  | extracted core | CI 099d829 | missed (stretch), out of reach |
| offset_before_trim | trim_mc | 3 sigma in mV at VMEMS, reported (stretch) | -109 to 175 |  |  | extracted core | CI 099d829 | reported |
| trip_mismatch | trim_mc | within 40 mV on 20 samples | -9.58 to 14 |  |  | extracted core | CI 099d829 | met |
| trip_corners | trip | within 120 mV | -11.2 | -9.68 | 53.8 | extracted core | CI 099d829 | met |
| hysteresis | hysteresis | 20 to 60 mV | 26.5 | 25.2 | 29.7 | extracted core | CI 099d829 | met |
| delay | delay | at most 200 us | 145 | 139 | 162 | extracted core | CI 099d829 | met |
| input_noise | noise | at most 300 uV rms (stretch, .noise estimate) | 458 | 433 | 497 | extracted core | CI 099d829 | missed (stretch), out of reach |
| model_trip | model | within 15 mV | 0.518 | 0.385 | 2.39 | model against extracted core | CI 099d829 | met |
| logic_bench | logic_bench | 0 failures | 0 |  |  | RTL | CI 099d829 | met |
| logic_reset | logic_bench | 0 unknown outputs | 0 |  |  | RTL | CI 099d829 | met |
| logic_route | logic_flow | 0 violations | 0 |  |  | routed | CI 099d829 | met |
| logic_setup | logic_flow | at least 0 ns, slow and fast, 5% derate | 12258 |  |  | routed | CI 099d829 | met |
| logic_hold | logic_flow | at least 0 ns, slow and fast, 5% derate | 0.162 |  |  | routed | CI 099d829 | met |
| doubler_reverse | doubler_dc | at most 30 pA |  | 0.0356 | 194 | schematic | CI 099d829 | missed, out of reach |
| doubler_forward | doubler_dc | at most 350 mV at 200 nA |  | 390 | 240 | schematic | CI 099d829 | missed, out of reach |
| doubler_gain | doubler_pump | 1.5 V to 3.0 V within 700 ms | 207 | 224 | 181 | schematic | CI 099d829 | met |
| hold_step | divider | at most 1 mV | 0.177 | 0.222 | 0.442 | extracted core | CI 099d829 | met |
| injection | injection | at most 1 pA | 0.00741 |  | 0.563 | extracted core | CI 099d829 | met |
| forward_bias | injection | at most 200 mV |  |  | 111 | extracted core | CI 099d829 | met |
| clear_forward_bias | clear_edge | at most 200 mV at 27 and 70 C | 178 |  | 110 | extracted core | CI 099d829 | met |
| hysteresis_mismatch | trim_mc | 20 to 60 mV on 20 samples | 25.7 to 27.1 |  |  | extracted core | CI 099d829 | met |
| switch_resistance | hswitch | at least 1 MOhm | 3.17 | 3.02 | 3.51 | schematic | CI 099d829 | met |
| shifter_static | lshift | at most 30 pA | 0.019 to 0.0349 | 0.00681 to 0.0108 | 0.526 to 1.04 | schematic | CI 099d829 | met |
| logic_leakage | logic_flow | at most 1.5 nW (Liberty, typical) | 1.39 |  |  | routed | CI 099d829 | met |
| trim_lsb | array (sense_core) | 22.5 to 27.5 mV | 25.3 | 25.3 | 25.4 | layout | CI 099d829 | met |
| tap_ratio | array (sense_core) | 0.22 to 0.30 | 0.262 | 0.261 | 0.263 | layout | CI 099d829 | met |
| tail_current | mirror (sense_core) | 1.8 to 2.2 nA | 2.01 | 2 | 2.19 | layout | CI 099d829 | met |
| comparator_hysteresis | comparator_alone (sense_core) | 20 to 60 mV | 31.6 | 29.4 | 35.6 | layout | CI 099d829 | met |
| tie_distance | lub (sense_core) | at most 20 um | 12 |  |  | layout | CI 099d829 | met |
| wide_line_space | wide_space (sense_core) | 0 violations | 0 |  |  | layout | CI 099d829 | met |
| doubler_reverse | doubler_dc (doubler) | at most 30 pA |  | 0.038 | 128 | extracted doubler | CI 099d829 | missed, out of reach |
| doubler_forward | doubler_dc (doubler) | at most 350 mV at 200 nA |  | 389 | 238 | extracted doubler | CI 099d829 | missed, out of reach |
| doubler_gain | doubler_pump (doubler) | 1.5 V to 3.0 V within 700 ms | 207 | 224 | 180 | extracted doubler | CI 099d829 | met |
| collected_share | doubler_well (doubler) | at most 1 % of the D1 current | 0.0879 | 0.0376 | 0.455 | extracted doubler | CI 099d829 | met |
| wide_line_space | wide_space (doubler) | 0 violations | 0 |  |  | extracted doubler | CI 099d829 | met |

The quiescent figure is the worst of six runs, codes 7, 8 and 9 with CLK stopped outside the refresh windows and the same codes with CLK running at 32.768 kHz for the whole period. VMEMS and VSTORE are both held at 3.0 V, and each run is averaged over one 100 ms period with one refresh in it, with the routed sequencer and its clock gate. Bench quiescent gave 6.88, 6.65 and 6.50 nW with CLK stopped and 6.88, 6.65 and 6.50 nW with it running (CI run at 099d829, sensing core extracted), so a running CLK costs nothing that the runs resolve. The sequencer's Liberty leakage sums to 1.39 nW (bench logic_flow), but in transistors it idles at 1.24 nA (1.49 nW, `make seq`), so the simulation sits above the Liberty sum that the 1.5 nW budget is written against. The bias currents (IBIAS 0.5 nA, tail 2 nA, second stage 1 nA, cascode replica and output diode 0.25 nA each, hysteresis about 57 pA) take about 5.1 nW at 1.2 V.

The offset before trim spans -109 to +175 mV at VMEMS (3 sigma about the mean of 20 samples, mean +32.9 mV, sigma 47.4 mV), inside the trim range. The 20 samples chose codes 3 to 11 and trimmed to within 14.0 mV. The earlier CI run at 4af46bb gave -134 to +162 mV about a mean of +13.8 mV. Its samples were other dies, because the divider switches have since gained the late clear's devices, which draw their own mismatch.

The trimmed trip points below come from `make plots` at commit fe9dab7 (bench plot_trip, whole macro with the sensing core extracted, at the three corners and the five crossings of `benches/crossings.toml`), which takes the code from the production search at typical and 27 C and then ramps VMEMS at that code at 5 V/s from 2.75 V to 3.3 V and back, 1 ms after a refresh. That run has no 100 ms hold, so the rising points, read about 50 ms after the refresh, carry little of the divider's droop (+23.1 mV at fast_hot against +53.8 mV in the trip row). The falling points are read about 185 ms after the refresh, and at the hot corners the droop of that time narrows the gap between the two points.

![trimmed rising and falling trip points at the corners and crossings](trip_corners.png)

The comparator's transfer below comes from the same run of `make plots` (bench plot_hysteresis, the hysteresis bench with a triangle 60 mV either side of VREF at 2 mV/ms, at the three corners, sensing core extracted), and its hysteresis lies within 1.1 mV of the hysteresis row's figures.

![TRIP against VDIV swept up and down at three corners](hysteresis.png)

The delays below come from the same run (bench plot_delay, the delay bench's triangle and steps repeated for overdrives of 2 to 50 mV, at the three corners, sensing core extracted), and at 10 mV the slower edge gives the delay row's figures. VDIV is stepped from 20 mV inside the threshold to 10 mV past it, the threshold read on a 2 mV/ms triangle. After a 100 mV step the rising decision at fast_hot fails 200 us. From 90 mV inside the threshold it took 233.8 us from the step (a one-off run of bench delay with that step, outside CI, sensing core extracted).

![delay to HGATE against overdrive, both edges, three corners](delay.png)

The delay bench also prints the headroom at the rising threshold from a transient operating point, 8 ms after a CLEAR. OUT rests within about 30 mV of its switching point on either side of a decision.

| at the rising threshold, delay bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| VG (mV) | 282 | 255 | 324 |
| common source (mV) | 611 | 652 | 566 |
| input pair VDS, output side (mV) | 239 | 193 | 314 |
| cascode VDS (mV) | 225 | 249 | 168 |
| OUT low, switching point, high (mV) | 349, 371, 375 | 438, 459, 463 | 232, 252, 258 |

The pair's thin-oxide gates tunnel 0.16 to 0.79 pA into VG. The tap has no DC path between CLEARs, so VG rises 67 to 123 mV above VDIV/4 over 80 ms (comparator schematic runs). The rise is common to both gates, so the thresholds do not move, and it reaches a floating VDIV through CX by about 1 percent. The injection bench's 100 ms holds include it.

## Open rows

These rows stay printed as missed, each with its best figure. The records in `doc/records` and the design failure notes hold the attempts that show them out of reach.

| row | best figure | limit | why it is out of reach | records |
|---|---|---|---|---|
| doubler_reverse | 128 pA at fast_hot (extracted doubler), 194 pA (schematic) | at most 30 pA | the diode-connected hv PMOS leaks about 9.7 pA per um of W at 3.3 V and 70 C, so 30 pA allows about 3 um | five diode sizes, "Doubler diode" records |
| doubler_forward | 389 mV at slow_cold | at most 350 mV at 200 nA | 350 mV needs W/L of about 160 at L of 0.45 um or more, which leaks over 700 pA at fast_hot | the same five sizes |
| quiescent_power_stretch | 6.88 nW at typical | at most 5 nW (stretch) | the fixed tail and bench currents, the sequencer and the VMEMS draw take about 4.95 nW before the second stage draws any current | "Bias currents against the quiescent stretch row", three bias cuts |
| input_noise | 458, 433 and 497 uV rms (.noise estimate) | at most 300 uV rms (stretch) | 300 uV needs an input pair about 4 um wide, which injects 8.1 pA into VDIV at fast_hot against the injection row's 1 pA | "Input pair against the noise stretch row", ten sizes |

## Python model

The model in `model/` describes the trip point as the comparator sees it, one module a concern. It takes every parameter from block runs that bench model makes at the corner under test, through the corner's own header and netlists (sensing core extracted), and it reads no file that another bench wrote.

The comparator has a static rising and falling threshold at VDIV, VREF + offset + H/2 and VREF + offset - H/2, where H is the hysteresis. Its first stage integrates the overdrive, so a step of overdrive V decides after t0 + Q/V, and a ramp of slope s at VDIV decides t0 + sqrt(2Q/s) after it crosses the static threshold. The divider is sampled when the series switch closes, and from then on

    VDIV(t) = VMEMS(t) / D(code) + injection + integral of droop(VDIV) dt

where D is the ratio for a change of VMEMS, the injection is what the release and the sample leave on VDIV, and the droop is the net leakage and pair injection onto VDIV at that level. D and the other divider parameters are linear in the code between codes 8 and 12, the production search codes. The predicted trip point is VMEMS one ramp delay after VDIV crosses the static rising threshold.

The block runs are these, in the order that bench model makes them:

| run | blocks | stimulus | parameters |
|---|---|---|---|
| typical search | whole macro at typical, 27 C, 1.2 V | trim ramps at codes 8 and 12, as trim/production.py corner mode | the trim code |
| threshold | comparator, bias mirror, array with its gate tap, input wells, level shifter and harvest switch as TRIP load | CLEAR, then VDIV at VREF - 70 mV, then a triangle to VREF + 100 mV and back at 5/3.75 V/s, the production ramp's slope at VDIV | thresholds on the ramp |
| steps | as threshold | VDIV 20 mV inside a threshold, then 10, 20 and 40 mV past it, rising and falling | t0 and Q of each edge, level shifter delay |
| holds | divider, its switches and the sample level shifter at codes 8 and 12, loaded by the comparator | CLEAR and a sample at VMEMS 2.75 V, 30 ms hold, a step to 2.9 V, 30 ms hold | D, injection, droop at two levels |
| noise | as threshold, VDIV at VREF, VG held at its value 10 ms after the sample | .noise from 1 Hz to 1 kHz | input noise, a .noise estimate |
| transistor ramp | whole macro at the corner | trim ramp at the chosen code | the transistors' trip point |

The thresholds measured on the ramp lie past the static ones by the ramp's lag, s (t0 + sqrt(2Q/s)), about 2 mV at VDIV. The step overdrives are counted from the ramp thresholds, so the static thresholds, t0 and Q are fitted together until the lag agrees with the fit. This is also why the static hysteresis below lies 3 to 4 mV under the figures of bench hysteresis, which are taken on a faster triangle.

Parameters and results of bench model (CI run at 099d829, sensing core extracted; the code comes from the typical search at every corner):

| parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| code | 7 | 7 | 7 |
| divider ratio D at code 7 | 3.686 | 3.683 | 3.690 |
| trim step at VMEMS (mV) | 24.76 | 24.83 | 24.78 |
| offset at VDIV (mV) | -1.57 | -0.04 | -0.59 |
| static rising, falling threshold at VDIV (mV) | 809.48, 787.37 | 810.39, 789.54 | 811.94, 786.89 |
| static hysteresis at VDIV (mV) | 22.11 | 20.85 | 25.05 |
| rising edge t0 (us), Q (mV us) | 30.2, 1323 | 29.7, 1251 | 32.1, 1548 |
| falling edge t0 (us), Q (mV us) | 32.3, 1359 | 32.7, 1251 | 29.1, 1632 |
| delay to HGATE at 10 mV static overdrive, rising, falling (us) | 163, 173 | 158, 164 | 187, 196 |
| injection at VDIV (mV) | -0.56 | -0.47 | -0.72 |
| droop with VMEMS held at 2.75 V, 2.9 V (mV/s at VDIV) | +2.9, +4.0 | +3.1, +3.1 | -91.5, -93.3 |
| input noise at VDIV, .noise estimate (uV rms) | 457 | 433 | 495 |
| the same referred to VMEMS, .noise estimate (mV rms) | 1.69 | 1.59 | 1.83 |
| model trip point (V) | 2.9922 | 2.9924 | 3.0255 |
| transistors' trip point (V) | 2.9916 | 2.9920 | 3.0231 |
| model_trip, model less transistors (mV) | 0.52 | 0.38 | 2.39 |
| harvest record: cycles in 20 periods | 40 | 41 | 40 |
| harvest record: VSTORE gain (mV) | 37.3 | 37.6 | 37.0 |
| harvest record: delivered power less the typical draw (nW) | 40.7 | 40.7 | 40.6 |

The model deducts the typical draw at every corner. At fast_hot the macro's draw is far higher and exceeds what the harvester delivers, so no net power is given there. A one-off run of the quiescent bench's circuit at fast_hot gave 72.8 nW at code 8 with CLK stopped (outside CI, sensing core extracted).

The holds were run once more at a fifth of their maximum step (10 us in place of 50 us, `signoff sim` of bench model outside CI, extracted core). The droop at typical read +3.3 and +3.7 mV/s in place of +2.9 and +4.0 mV/s, and model_trip moved from 0.41 to 0.43 mV at typical and from 0.38 to 0.88 mV at slow_cold (both before the late clear). The droop at fast_hot raises the trip point by about 20 mV over the 57 ms between the sample and the decision, so a model without it would miss model_trip there. The delays at 10 mV are counted from the static threshold, and the slower edge lies 25 to 34 us above the delay row's figures (145, 139 and 162 us). The delay bench counts its 10 mV from a threshold found on its own 2 mV/ms triangle, which already lies about 2 mV past the static one, so it sees a larger overdrive than the model's 10 mV. We have not reconciled the rest of the difference, which lies between the two set-ups (the delay bench steps 8 ms after its CLEAR, bench model 6 ms after). The noise is the pair's .noise at its balance, and no transient noise run stands behind it.

### Trim yield

`python3 -m model.trim_yield --mean MV --sigma MV` gives the share of dies whose offset at code 8 (mV at VMEMS, normal) some code from 0 to 15 trims to within 40 mV. Code c moves the trip point by (c - 8) steps, so at 25 mV a step the offsets from -215 to +240 mV can be trimmed. The mismatch run of bench trim_mc (CI run at 099d829) gives a mean of +32.9 mV and a sigma of 47.4 mV (-109 to +175 mV as 3 sigma about the mean), and the command then gives a yield of 0.999994, about 6 ppm of dies lost, at a step of 25 mV. The bench model does not read these figures, so the command takes them as arguments.

## Runs outside CI

`make vstore-sweep` ran the ramp at typical (schematic, with the first cut's comparator) with VSTORE precharged to 0, 1.5 and 2.9 V. It gave 3, 3 and 1 harvest cycles. At 2.9 V VSTORE is above the falling threshold, so the switch closes once and stays closed, the storage-full state.

`make crossings` ran the shortest bench of each block once at the crossings of `benches/crossings.toml`: ss at 1.08 V and 70 C (ss_hot), ff at 1.32 V and 0 C (ff_cold), ff at 1.08 V and 70 C (ff_hot_low), ff at 70 C with worst-case passives (ff_passives_wcs) and ss at 0 C with best-case passives (ss_passives_bcs). The sensing core was simulated from its extraction, before the last change to the drawing of ISTAGE and before the tail park, except in the injection rows; the other blocks from the schematic.

| bench | ss_hot | ff_cold | ff_hot_low | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|
| doubler_dc, reverse (pA) | 9.0 | 36.2 | 193.9 | 193.9 | 0.04 |
| doubler_dc, forward (mV) | 312 | 316 | 240 | 240 | 389.6 |
| divider, trim step (mV) | 24.65 | 24.57 | 24.57 | 24.65 | 24.57 |
| divider, hold_step (mV) | 0.23 | 0.37 | 0.38 | 0.13 | 0.39 |
| hysteresis (mV) | 29.1 | 23.6 | 28.5 | 29.0 | 25.3 |
| injection (pA) | 0.44 | 0.007 | 0.57 | 0.57 | 0.002 |
| injection, forward bias (mV) | 188 | 176 | 132 | 111 | 238 |
| lshift, static draw from VMEMS (pA) | 0.06 | 0.29 | 1.04 | 1.04 | 0.01 |
| lshift, crossover peak (nA) | 279 | 767 | 392 | 690 | 277 |
| hswitch, on resistance (MOhm) | 3.84 | 2.76 | 3.51 | 3.51 | 3.02 |

The doubler misses its own rows at the ff crossings and at ss_passives_bcs, as it does at the corners (out of reach, section Open rows). The injection bench was rerun at all five crossings with the tail park and with holds from VDIV = 0 (`signoff sim benches/crossings.toml injection`, sensing core extracted), and its two rows of the table come from that run. Before the park the forward bias was 286 mV at ss and 70 C, with VDIV and VG grounded in CLEAR, against the 200 mV that the specification sets at 70 C. It is now 188 mV there. At 0 C (ff_cold, ss_passives_bcs) the specification sets no bound, and the injection there is below 0.01 pA. The forward bias at the CLEAR edge in the whole macro is not in this bench. Row clear_forward_bias of bench clear_edge covers it, and `signoff sim benches/crossings.toml clear_edge --corner ss_hot` gave 187 mV there. The divider's step and hold figures come from a run with 77 CBOT units, before the array was re-centred on its extraction.

The trip bench's 100 ms hold was rerun once outside CI with its maximum time step divided by five: the CI run's refresh_2v0 deck at slow_cold (sensing core extracted) drifted VDIV by +0.65 mV at a 50 us step and +0.23 mV at 10 us over the hold, referred to VMEMS, 0.42 mV apart. The divider bench does the same in every CI run (row hold_step).

## MEMS harvester model

The harvester lives only in the benches (`benches/mems.inc`). It is a gap-closing electrostatic transducer with C(x) = 2 eps S G / (G^2 - x^2), G = 50 um and S = 87 mm^2, so C is 30.8 pF at rest and 162 pF at 45 um, where the proof mass meets its stop. The mechanics are a single mass-spring-damper driven by the frame acceleration, with the electrostatic force 0.5 V^2 dC/dx on the mass. The transducer is written in its charge, so the bench integrates the plate current and never differentiates a voltage.

| parameter | value | reason |
|---|---|---|
| mass m | 1.0 g | drive force m a = 0.35 mN, about 2.5 times the 0.14 mN electrostatic force at 3 V and 45 um, so the mass still reaches the stops under load |
| resonance f0 | 56 Hz | geometric centre of the 52 to 60.5 Hz band |
| stiffness k | m (2 pi f0)^2 = 124 N/m | from m and f0; the band ends correspond to 107 and 145 N/m |
| quality factor Q | 20 | open-circuit amplitude Q a / (2 pi f0)^2 = 57 um at 0.35 m/s^2, beyond the 45 um stop, so the device runs stop to stop as a gap-closing harvester is meant to |
| damping b | m 2 pi f0 / Q = 17.6 mN s/m | from m, f0 and Q |
| stop | 45 um, stiffness 1000 k | limits the gap to 5 um |

These values were fixed before the first harvest run and are not tuned to it.

## Harvest model

`model/` carries the harvest cycle as a Python model, so that records of many seconds, too long for ngspice, can be run. It follows the harvest bench element by element:

- The resonator is the bench's equation of motion with the parameters above, the stops included, and C(x) = 2 eps S G / (G^2 - x^2) clamped short of the gap.
- The doubler is held as the charges of VMEMS, P1 and P2, so that a moving C(x) conserves them and the node voltages follow from the capacitance matrix. Besides C1 and C2 (1 nF each) the matrix holds the harness's 2 pF from P1 and from P2 to ground.
- Each diode follows I = Is (exp(V / (n Vt)) - 1).
- The harvest switch is a triode-law PMOS with its gate at VSS, so that its current falls as VSTORE approaches VMEMS.
- The controller closes the switch one delay after VMEMS rises through D x VREF and opens it one delay after VMEMS falls through D x (VREF - hysteresis). Each switch edge takes the level shifter's charge from VMEMS. Every 100 ms the refresh opens the switch for CLEAR and RELEASE, after which the comparator decides afresh.
- Net power is the energy delivered into VSTORE per second, less the quiescent draw.

The equations are integrated by SciPy's LSODA between the controller's events, which are located as threshold crossings.

| parameter | value | source |
|---|---|---|
| diode | 325 mV at 200 nA, n = 1.04 | a DC run of the doubler cell at typical (schematic), outside CI. It gave 246 mV at 10 nA, 370 mV at 1 uA and 406 mV at 3 uA, and the law stays within 8 mV of it over that range. The model's diodes carry at most 0.25 uA. |
| rising threshold | D x 0.8 V, 3.0 V at D = 3.75 | the trimmed set point |
| hysteresis | 26.5 mV at the comparator input | bench hysteresis at typical, CI run in Results |
| delay | 145 us for both decisions | bench delay at typical, CI run in Results |
| switch | 3.17 MOhm at VSG 3 V and VSD 0.1 V, threshold 1.17 V | on resistance from bench hswitch at typical (CI run in Results). The threshold reproduces the same bench's discharge of 1 nF from 3.0 V into 2.0 V, 196 mV/ms at typical (a run of hswitch outside CI, schematic). |
| edge charge | 1.38 pC from VMEMS at each switch edge | bench lshift at typical (schematic, run outside CI), the larger of its two edges |
| quiescent draw | 6.88 nW | bench quiescent at typical, the worst of codes 7 to 9 with CLK stopped or running (CI run at 099d829, sensing core extracted) |

These are the model's own defaults, used by `make harvest-sweep`. In CI the bench model runs the harvest bench's 20 periods once at each corner, after its fit. There the rising threshold, the divider ratio at the trimmed code, the hysteresis and the delay (the mean of both edges at 10 mV, to the switch gate) come from the block runs at that corner, and the other parameters keep the values above. Its figures at the three corners are in the table of section Python model (CI run at 099d829).

### Agreement with the transistors

Before any sweep the model has to reproduce the harvest bench: 20 periods at 56 Hz and 0.35 m/s^2, VSTORE on 33 nF and 100 MOhm from 2.0 V, VMEMS and P2 from 2.9 V. The bound was set before the comparison was run. The cycle count must lie within 10 % and the VSTORE gain within 20 % of the transistors' figures. `make harvest-sweep` prints both errors and stops when either misses.

| figure | transistors | model | bound |
|---|---|---|---|
| cycles | 39 | 40 | within 10 % (met, +2.6 %) |
| VSTORE gain (mV) | 36.74 | 37.05 | within 20 % (met, +0.9 %) |
| charge into VSTORE (nC) | 8.41 | 8.42 | |
| VMEMS peak (V) | 3.041 | 3.020 | |

The model figures come from the run of `make harvest-sweep` below. The transistors' cycles and VSTORE gain come from bench harvest at typical in the CI run at 099d829 (sensing core extracted, the other blocks schematic). Their charge into VSTORE and VMEMS peak come from a copy of that deck on the revision before the tail park, whose comparator had 24.9 mV of hysteresis and 121 us of delay, and which gave 39 cycles and 36.72 mV as well. The charge was taken from the VSTORE waveform, as the gain plus the load's charge.

Note that the VSTORE gain is the small difference between the charge delivered and the load's 7.2 nC, so 20 % of the gain is about 3 % of the charge. The first version of the model left out the 2 pF on P1 and P2 and used a linear switch. It gave 40 cycles and 55.6 mV, because without a path to ground the doubler's capacitor chain carries no current between conductions and VMEMS never sags. The transistor VMEMS sags by about 4.5 mV per ms while P1 and P2 swing.

The transistors close the switch about 20 mV higher than the model (3.041 V against 3.018 V), 350 to 440 us after VMEMS passes 3.0 V. The bench runs at code 8 without trim, and on a slow ramp the comparator needs longer than the 10 mV step of the delay bench. The model keeps the trimmed set point and the step delay.

### Net power against D

`make harvest-sweep` runs one record for each D from 3.0 to 3.75 at 0.3 and 0.35 m/s^2, with the resonance and the drive at 52, 56 and 60.5 Hz (Q = 20 and the mass of 1 g at each). Each record lasts 10 s and is averaged over its last 9 s. VSTORE is held at 2.0 V, the harvest bench's precharge, so that every D sees the same store. VMEMS and P2 start 0.1 V below the set point. The figures below come from the model, from one run of `make harvest-sweep` with the defaults above (9 minutes of CPU time). All 36 records ran to the end, and none failed.

| D | set point (V) | 52 Hz, 0.30 | 52 Hz, 0.35 | 56 Hz, 0.30 | 56 Hz, 0.35 | 60.5 Hz, 0.30 | 60.5 Hz, 0.35 |
|---|---|---|---|---|---|---|---|
| 3.00 | 2.40 | 31.9 | 32.2 | 34.6 | 34.8 | 4.1 | 37.8 |
| 3.15 | 2.52 | 34.5 | 34.6 | 37.2 | 37.6 | 4.7 | 40.7 |
| 3.30 | 2.64 | 36.8 | 36.9 | 39.6 | 40.0 | 5.4 | 43.4 |
| 3.45 | 2.76 | 39.1 | 39.3 | 42.1 | 42.5 | 6.1 | 46.0 |
| 3.60 | 2.88 | 41.5 | 41.7 | 44.7 | 45.0 | 6.6 | 48.7 |
| 3.75 | 3.00 | 43.9 | 44.2 | 47.2 | 47.6 | 7.0 | 51.4 |

Net power into VSTORE in nW, with drive in m/s^2.

![net harvested power against D, from the model](harvest_sweep.png)

- Net power rises with D at every condition, by 36 to 38 % from D = 3.0 to 3.75 wherever the mass reaches the stops. The doubler's charge per period grows with the voltage it runs at, and the draw stays at 6.88 nW.
- While the mass runs from stop to stop the drive hardly matters (0.30 and 0.35 m/s^2 differ by at most 1 %). Power grows with frequency, because each period delivers about the same charge.
- At 60.5 Hz and 0.30 m/s^2 the mass no longer reaches the stops. Its open-circuit amplitude is 41.5 um, and after the first second the model's stroke stays at about 41 um. The harvester then delivers only 11 to 14 nW, and 4.1 to 7.0 nW remain after the draw. This is the weakest corner of the band.

### Against the reference design

Holguin et al., "Analysis and Design of a Self-Powered VEH System Based on ULP Comparator" (section Circuit Optimization), report 65.45 nW of output at 0.35 m/s^2 and 53.5 Hz from their gap-closing MEMS with a rectifier-with-feedback charge pump, and give the controller's draw separately as about 7 nW at 1 V. Their power peaks for D between 3 and 3.75, and they advise the highest D that the comparator's input allows.

| figure | reference design | henmark-trip, model |
|---|---|---|
| output at 0.35 m/s^2 | 65.45 nW at 53.5 Hz | 51.1 nW delivered and 44.2 nW net at 52 Hz, 54.5 nW delivered and 47.6 nW net at 56 Hz (D = 3.75) |
| controller draw | about 7 nW at 1 V | 6.88 nW at 1.2 V (bench quiescent at typical, sensing core extracted) |
| best D | 3 to 3.75, highest preferred | rises to 3.75 at every condition of the sweep |

The model's figures come from the sweep above. Its harvester (mass, damping, gap, stops and area) was set before the first harvest run and was not fitted to the reference's figure, and its store is held at 2.0 V behind a switch of 3.17 MOhm. We have not traced the remaining 15 to 20 % between the delivered power and the reference's output to any one of these differences.

The model does not cover the corners, the untrimmed trip point, the longer delay on slow ramps, the switch's back-feed diode, or diode leakage beyond the law's 1.1 pA (the kit's diode leaks 4.6 pA at 3.3 V).
