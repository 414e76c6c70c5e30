Design review
=============

The architecture (henmark-trip architecture) was reviewed before any circuit existed by reviewers who had only the requirements and the architecture. They worked concrete cases through it by hand and reported faults they could show. A second reading added four cases (S1 to S4), each then run on the circuit where it is built. Revision A1 of the architecture (comparator headroom and delay) was reviewed in the same way before it was built, with rows A1-1 to A1-3. The tail park, added after the crossings gave 286 mV of forward bias at ss and 70 C, was reviewed on its first form (xpark gated by SGATE) from the requirements, the architecture and the netlists, with rows P-1 to P-3. Their figures come from the reviewer's whole-macro runs on the schematic, not from hand estimates. Row P-4 covers the late clear that fixed P-3. Each row below gives the failing case, its severity, the fix, and the test or run that covers it. Figures in the failing cases are the reviewers' hand estimates, and figures under "covered by" come from the CI run unless a row says otherwise, with the sensing core extracted where a bench holds it. Tests named as rows run in CI through ``signoff run signoff/henmark_trip.toml`` and fail it when their bound is missed, unless the row stands in ``signoff/pending``, as both doubler rows of R1 do.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Doubler diodes with the n-well on the anode conduct backwards through the drain-to-well junction past about 0.5 V of reverse voltage, so the doubler has no gain.
     - blocks harvest_cycles
     - Every diode's n-well is tied to its own cathode (gate-drain node).
     - Rows ``doubler_reverse`` (at most 30 pA at 3.3 V, fast_hot) and ``doubler_forward`` (at most 350 mV at 200 nA, slow_cold) of bench ``doubler_dc``. Both are missed (193.9 pA, 389.6 mV, schematic, CI run) and pending, out of reach after five diode sizes whose records are in ``doc/records``. Row ``doubler_gain`` of bench ``doubler_pump``: the doubler on the MEMS model pumps VMEMS from 1.5 V through 3.0 V in 181 to 224 ms (schematic, CI run), and bench ``harvest`` harvests at every corner.
   * - R2
     - A REFRESH held for four cycles needed six CLK edges, so a CLK stopped four edges after REFRESH rose left the sequencer in CLEAR with VDIV grounded.
     - blocks every function row
     - Self-timed sequence: a request sampled in IDLE runs OPEN, CLEAR, RELEASE and IDLE on one edge each. CLK must run four edges after each sampled request and two after RST_N rises.
     - Row ``logic_bench``: REFRESH high for one, four and ten cycles with CLK stopped at the last permitted edge.
   * - R3
     - The pair's common source follows the lower well by only n - 1 (0.10 to 0.15) of its drop, so a gate bias set for the trip point forward-biases the VDIV well far below it and injects tens of pA into VDIV.
     - blocks trip_corners
     - The first cut took the pair's gates to VSS, so the common source sat at the pair's VSG for every VDIV from 0 to 0.95 V. Revision A1 puts them on a capacitive tap of VDIV (VG about VDIV/4, reset with VDIV), which keeps that bias with VDIV grounded and adds about 0.16 V of headroom at the trip point (rows A1-1 and A1-3).
     - Row ``injection`` of bench ``injection`` at fast_hot and typical (at most 1 pA for VDIV at or above 0.25 V, averaged over 100 ms holds with a CLEAR before each) and row ``forward_bias`` (at most 200 mV at fast_hot); bench ``trip`` cases ``refresh_2v0`` and ``refresh_1v5``.
   * - R4
     - A 10 kOhm harvest switch dumps VMEMS into 33 nF in microseconds, long before the comparator can reopen it.
     - blocks harvest_cycles
     - The harvest switch is a long-L hv PMOS of about 3 MOhm, so R_on times 1 nF is at least five times the comparator's falling delay. VSTORE carries a 100 MOhm load and starts at 2.0 V.
     - Benches ``harvest`` and ``ramp``, and row ``switch_resistance`` of bench ``hswitch``. ``make vstore-sweep`` ran the ramp at typical (schematic) with VSTORE at 0, 1.5 and 2.9 V and gave 3, 3 and 1 cycles, the last one the storage-full state.
   * - R5
     - The sequencer's leakage budget was below the Liberty sum of its own cells, and the stock flow adds port buffers and decap fill.
     - blocks quiescent_power
     - Two flip-flops without QN, drive strength 1 only, no port buffers, no clock tree buffers, fill cells only.
     - Row ``logic_leakage`` (at most 1.5 nW) of bench ``logic_flow``: 1.394 nW, the typical-corner Liberty sum of the routed cells (two dfrbpq_1, two inv_1, one nand2_1, two nor2_1, eleven fill cells at zero), from the CI run at 099d829 on the stock OpenROAD flow's result. The tree builder put three buf_1 (330 pW) on the two flip-flops, so the flow runs without a clock tree. The whole-macro benches simulate the routed netlist with its fill cells.
   * - R6
     - With VMEMS held at the trimmed set point the comparator state depended on the residue's sign, and a closed switch charging a lower VSTORE costs 10 nW.
     - risks quiescent_power
     - VMEMS and VSTORE come from one 3.0 V source; the bench runs codes 7, 8 and 9 and the largest power is judged.
     - Row ``quiescent_power`` of bench ``quiescent``.
   * - R7
     - gm/gmb is 6 to 10 in this kit, so 10 mV of overdrive gives only 30 to 45 pA, offset grows to about 10 mV sigma at VDIV and noise to 250 to 400 uV rms.
     - risks delay, offset, input_noise
     - First stage loaded by at most 20 fF; input devices sized for 3 sigma inside half the trim range; noise reported, not designed around.
     - Rows ``delay``, ``offset_before_trim``, ``trip_mismatch`` and ``input_noise``, gm/ID and gmb/ID tables from ``make tables``. The tables (ngspice sweeps of the kit's devices, ``make tables``) give n - 1 of 0.18 to 0.23 for sg13_lv_pmos near zero bias. Delay is met after revision A1 (row A1-2); the noise stretch row is missed and reported.
   * - R8
     - A free-running CLK adds about 23,000 edges to a 357 ms harvest run.
     - risks CI time
     - CLK may stop outside a refresh, and every bench gates it so, except bench ``quiescent``, which also runs it throughout (row C-1).
     - CI wall time printed by ``.ci/run``. Every whole-macro bench gates CLK to the port rule.
   * - R9
     - ngspice's default GMIN adds about 0.8 pA on VDIV, as large as the droop budget.
     - risks trip_corners
     - Droop, trip and idle-current benches set gmin and abstol to 1e-15.
     - The sign-off options and every deck set ``gmin=1e-15 abstol=1e-15``. A fast_hot ramp with the default GMIN drew about 90 pA from VDIV and never tripped (design failure notes, "VDIV falls while VMEMS rises at fast_hot").
   * - S1
     - REFRESH held high for five cycles with CLK stopped four edges after the sampling edge: the fourth edge samples REFRESH again and the sequencer stops in OPEN, so VDIV floats for 100 ms.
     - blocks harvest_cycles
     - The port rule lets CLK stop only at the fourth rising edge after the first edge that samples REFRESH low again, so a long request restarts the sequence and still ends in IDLE.
     - Row ``logic_bench``: REFRESH high for one, four, five and ten cycles with CLK stopped at the last edge the rule allows. The case as written (CLK stopped four edges after the sampling edge) is kept as an out-of-rule case and ends in OPEN, as expected.
   * - S2
     - Hysteresis is judged on nominal devices only; a cross-coupled load near a ratio of 1.09 gives a hysteresis whose sigma is about twice the load's offset sigma, so some dies have none.
     - risks hysteresis
     - Hysteresis comes from a switched current (IHYST, about 57 pA) steered by the decision, not from a load ratio, and both thresholds are measured on every mismatch sample.
     - Row ``hysteresis_mismatch`` (20 to 60 mV on each of 20 samples) of bench ``trim_mc``: 25.8 to 26.9 mV (CI run, sensing core extracted).
   * - S3
     - The doubler's ground diode D1 pulls its cathode and n-well about 0.35 V below the substrate in every series phase, and the injected electrons can be collected by the comparator's input well on floating VDIV. ngspice has no path between separate devices.
     - risks trip_corners
     - D1 is placed away from the sensing core inside an n-well collector ring tied to VMEMS and substrate ties; the P1 and P2 pin ranges include their negative swings.
     - Configuration ``signoff/doubler.toml`` (kind analog): DRC and LVS of the drawn doubler, D1 inside a substrate tie ring and an n-well collector ring on VMEMS, benches ``doubler_dc`` and ``doubler_pump`` on its extraction, and row ``collected_share`` (bench ``doubler_well``), which holds the D1 well's junction current at P2 = -0.39 V to 1 % of D1's own current: 0.455 % at fast_hot (extracted doubler, run outside CI). The whole-macro benches still hold the doubler's schematic, the path from the ring to the core is not simulated, and the macro's floorplan, which must keep D1 away from the core, is not drawn yet. The datasheet gives P2 down to -0.4 V and P1 down to -3.6 V, from the harvest bench.
   * - S4
     - Power and delay are judged on the schematic, although the requirements judge them with the sensing core extracted; 10 fF of wiring on the first stage's output adds about 50 us.
     - risks quiescent_power, delay
     - A configuration of kind analog for the drawn sensing core, with DRC and LVS, and the quiescent and delay benches run on its extracted netlist.
     - Configuration ``signoff/sense_core.toml`` (kind analog): DRC and LVS of comparator, bias_mirror and cap_array, one row on each cell alone, the own LU.b and wide-line spacing scripts, and the planted layout fault ``input_wells_merged``. ``signoff/henmark_trip.toml`` simulates the three cells from their extraction (the array from a merged extraction), so rows ``quiescent_power`` and ``delay`` are judged on the extracted core. Figures in the results tables of the datasheet.
   * - A1-1
     - With VDIV and VG grounded (CLEAR, RELEASE, power-up) the VDIV-side device carries the whole tail into the load's diode side. A load dense enough to saturate at fast_hot needs at least 0.227 V there, which lifts the common source to 0.24 to 0.33 V and injects 4 to 18 pA into the well.
     - blocks the forward-bias bound
     - The diode side keeps the first cut's 0.5u/150u. Gain comes from a cascode on the output side, biased from a replica of four cascode units over four load units at 0.25 nA.
     - Row ``forward_bias`` of bench ``injection`` (VDIV held in 100 ms steps from 0 to 0.95 V with a CLEAR before each, the CLEAR intervals included) at fast_hot: 111 mV (CI run, sensing core extracted). ``make crossings`` ran the same bench at ss and 70 C and gave 286 mV during CLEAR, because with its gate at 0 V the VDIV-side device's VSG at ss is that large. The tail is now parked in the diode side while VDIV is grounded (rows P-1 to P-3), and the crossing gives 188 mV (``signoff sim`` of bench ``injection`` at ss_hot, sensing core extracted).
   * - A1-2
     - The raised common source lets OUT rest about 0.1 V below it when high and near 0.06 V when low, so each decision slews 0.19 V or more, 115 us before the second stage.
     - risks delay
     - OUT is held by a thick-oxide diode that always carries 0.25 nA plus the pair's difference current, so OUT moves by about 30 mV, and four copies of that diode against 1 nA form the second stage. The drawn ISTAGE node is kept away from OUT, because 4 fF between them acted as Miller feedback.
     - Row ``delay`` on the extracted core at every corner. The delay bench prints OUT's rest levels and switching point and the headroom at the trip point (VG, common source, the pair's VDS, the cascode's VDS).
   * - A1-3
     - The tap is reset only in CLEAR. Its reset switch leaks about 39 fA at fast_hot, so over a 9.5 s ramp VG droops to VSS and the injection bench would measure the first cut's gate bias, hiding about 0.06 V of forward bias at VDIV = 0.25 V.
     - risks the injection row
     - Every comparator bench carries the drawn array and its switches, with the real tap and a CLEAR. The injection sweep holds VDIV in 100 ms steps with a CLEAR between them and averages each hold.
     - Row ``injection`` (at most 1 pA for VDIV from 0.25 to 0.95 V) at typical and fast_hot. The pair's gates tunnel 0.16 to 0.79 pA into VG, so VG rises 67 to 123 mV above VDIV/4 over 80 ms (delay bench runs on the comparator schematic). That drift is common mode and reaches VDIV through CX by about 1 percent, and the stepped sweep includes it.
   * - P-1
     - The park gated by SGATE is off in IDLE. With VMEMS below about 0.53 V (harvester at rest or building up) VDIV sits near 0 V in IDLE, and the forward bias is 285 mV at ss and 70 C (4.4 pA into VDIV) and 200 mV at fast_hot. The injection bench held VDIV only from 0.25 V and could not see it.
     - blocks the forward-bias bound
     - xpark's gate is a thick-oxide NAND of SAMPLE and VTOP, so the tail is also parked while VTOP is below 0.58 to 0.76 V (VDIV of about 0.16 to 0.2 V).
     - Row ``forward_bias`` of bench ``injection``, which now also holds VDIV at 0 to 0.2 V with VTOP at D times VDIV (figure ``forward_bias_low_mv``): 111 mV at fast_hot, 188 mV at the ss, 70 C crossing (``signoff sim``, sensing core extracted). A whole-macro refresh run outside CI with VMEMS at 0.3 V gave 188 to 190 mV at ss and 70 C (schematic).
   * - P-2
     - SGATE is only as high as VMEMS, so with VMEMS at 0.7 V the park lets go and the forward bias is 272 mV through reset and RELEASE at ss and 70 C.
     - blocks the forward-bias bound
     - The NAND is powered from VDD and driven by SAMPLE, so PARK has the full 1.08 V or more whatever VMEMS is.
     - Whole-macro refresh run outside CI with VMEMS at 0.7 V: 166 mV in IDLE and at most 198 mV through the refresh at ss and 70 C (schematic).
   * - P-3
     - When CLEAR rises XR grounds VDIV before XT has emptied VTOP, and VTOP's fall couples VDIV to -85 mV. The forward bias peaks at 264 to 271 mV for 4.4 us at ss and 70 C and 205 to 216 mV at fast_hot. This predates the park, which lowers it by about 90 mV.
     - risks the forward-bias bound
     - Four reset sizes were run first (design failure notes, "VDIV undershoot at the CLEAR edge"), and the best gave 204 mV with 3 mV of reset error. A fifth sequencer state does not fit the sequencer's leakage budget, so XR and XG now wait for VTOP instead (row P-4).
     - Row ``clear_forward_bias`` of bench ``clear_edge`` (row P-4). No trip error followed, because XR removes the charge before RELEASE.
   * - P-4
     - The late clear (XR and XG on LATE_CLEAR, CLEAR with VTOP below 0.46 to 0.50 V) was worked through at ss, 1.08 V, 70 C and at fast_hot before it was run. At power-up VTOP can have leaked up to VMEMS through the series switch while VDIV leaked to ground. The power-up CLEAR then empties VTOP with XR still waiting, and VDIV is driven far below ground (the startup bench stopped at -0.25 V and falling). At slow_cold the parked common source sits 237 mV above the grounded VDIV through the whole of CLEAR, edge or not.
     - blocks the startup row at power-up, none at 0 C
     - LATE_CLEAR also follows CLEAR at once while RST_N is low, so reset clears as before. The slow_cold level is not bounded, because the specification bounds the forward bias at 70 C and that level at 0 C injects about a thousand times less than 200 mV does at 70 C. The row is held at typical and fast_hot.
     - Row ``clear_forward_bias`` (at most 200 mV over the CLEAR edge of a refresh at VMEMS = 3.0 V, worst of codes 7 to 9) of bench ``clear_edge``: 178 mV at typical, 110 mV at fast_hot, 187 mV at the ss_hot crossing and 237 mV at slow_cold, against 260, 193, 274 and 323 mV before (``signoff sim``, sensing core extracted, the typical and fast_hot figures confirmed by the CI run at 099d829). Row ``startup``: 291.5 us at typical. Bench ``divider``: reset to 0.049 uV by the end of CLEAR at slow_cold.
   * - C-1
     - CLK running all the time, as the port table allows, clocks both flip-flops through IDLE: 8.87 nW at typical.
     - blocks quiescent_power
     - Thick-oxide clock gate. The sequencer holds GCLK high in IDLE without a request.
     - Bench ``quiescent`` with CLK running, codes 7 to 9.
