# henmark-trip

henmark-trip is a trimmed nanowatt harvest controller, a hard macro on IHP SG13G2 for a wearable sensor patch. It watches the high node (VMEMS) of the Bennet doubler of an electrostatic MEMS vibration harvester through a trimmed capacitive divider. A bulk-driven comparator in weak inversion closes a current-limited hv PMOS switch from VMEMS into a 33 nF storage capacitor when VMEMS rises through 3.0 V, and opens it again about 99 mV lower (D times the 26.5 mV of hysteresis from bench hysteresis at typical, sensing core extracted). The whole macro draws 6.88 nW at typical against a limit of 8 nW, whether CLK is stopped outside the refresh windows or runs all the time (bench quiescent, worst of three trim codes and both CLK cases, sensing core extracted, in the CI run below).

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

Every block is a hand-written SPICE subcircuit in `cells/` on the kit's devices, and the sequencer is SystemVerilog in `rtl/`, taken through the kit's stock OpenROAD flow (`flow/`) and simulated as transistors in the whole-macro benches from its routed netlist, fill cells included. Its flip-flops take their clock from a thick-oxide clock gate, which keeps CLK from them while the sequencer idles without a request, so CLK may run all the time. The sensing core (comparator, bias_mirror and the divider's cap_array) is drawn by `layout/sense_core.py` with gdstk from the kit's PCells, checked by DRC and LVS, and every bench that holds those cells simulates their extraction. The doubler is drawn by `layout/doubler_cell.py`, with its ground diode inside a substrate tie ring and an n-well collector ring on VMEMS. Its own configuration simulates its extraction, while the whole-macro benches still hold its schematic (see `signoff/pending`). `doc/datasheet.md` describes the design, its ports and operation, `doc/design_review.rst` the review findings and what covers each, and `doc/failures.md` the design failures met on the way. The Python model in `model/` takes its parameters from block runs of the same netlists at each corner (bench model), and the datasheet gives its equations.

The drawn comparator (input pair mirror-symmetric at the left, each device in its own n-well; load, thick-oxide stage and output logic to the right):

![comparator layout](doc/comparator.png)

## Results

All figures come from one CI run of `make check` at commit 099d829, that is `signoff run` on `signoff/henmark_trip.toml` (SIGNOFF OPEN), `signoff/sense_core.toml` (SIGNOFF PASS) and `signoff/doubler.toml` (SIGNOFF OPEN). The datasheet's Results section explains the netlist column. Mismatch rows give the range of 20 fixed-seed samples at typical. Stretch rows gate nothing.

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

The rows from doubler_reverse down to logic_leakage are the project's own, from the design review, the next six belong to the drawn core, and the last five to the drawn doubler. The planted faults (reset into IDLE, a short harvest switch, the hysteresis switches on the opposite decision, the trim array's TB2 and TB3 pins swapped in the top cell, and the two input wells merged in the layout) are all caught. That CI run took 1730 s (29 minutes) on eight cores, of which the quiescent bench took about 18 for its runs with CLK running. `signoff/pending` lists the rows still open, each with its best figure and the records that show it out of reach.

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in `$PDK_ROOT`, KLayout (for the kit's PCells and its DRC deck), Magic and Netgen (through `signoff`), Yosys (with its built-in read_slang), Icarus Verilog, Python 3 with pytest, NumPy, SciPy, Matplotlib, gdstk and the klayout module, and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/henmark_trip.toml` judges every row of the specification at every corner and prints a verdict as its last line, `signoff run signoff/sense_core.toml` judges the drawn sensing core, and `signoff run signoff/doubler.toml` the drawn doubler. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Commands

On a fresh machine with the tools above:

| command | what it does |
|---|---|
| `make run` | builds the sequencer netlist, then runs the whole macro at typical, the ramp and the 20-period harvest, and prints their figures |
| `make layout` | draws the sensing core's three cells and the doubler into `build/gds/`, each PCell in its own KLayout run |
| `make merged` | extracts the drawn array and merges its parallel units into one device per plate pair (`build/merged/cap_array.spice`) |
| `make snapshot` | the PNG of each drawn cell in `doc/` |
| `make check` | everything CI does: builds the sequencer through the flow and its netlist, the layout, the merged extraction and the device tables from source, runs pytest, runs `signoff run` whole on `signoff/henmark_trip.toml`, `signoff/sense_core.toml` and `signoff/doubler.toml`, and prints `signoff/pending` |
| `signoff sim signoff/henmark_trip.toml model --corner typical` | fits the Python model to its own block runs at one corner, then prints its parameters, its trip point against the transistors' and a 20-period harvest record from the fitted thresholds and delay (about 2 minutes) |
| `python3 -m model.trim_yield --mean MV --sigma MV` | the share of dies that the 4-bit trim brings within 40 mV of 3.0 V, from the offset spread at code 8 that bench trim_mc prints (mV at VMEMS) |
| `make vstore-sweep` | the ramp with VSTORE precharged to 0, 1.5 and 2.9 V, outside CI |
| `make harvest-sweep` | the model's harvest bench record against the transistors' figures, then net harvested power against D (`doc/harvest_sweep.png`), outside CI |
| `make plots` | the datasheet's plots in `doc/` (hysteresis transfer, delay against overdrive, trimmed trip points over corners and crossings) from the plot benches of `benches/plots.toml`, and the sensing core's three cells in one picture, outside CI |
| `make crossings` | the shortest bench of each block at the crossings of supply, temperature and passive corners (`benches/crossings.toml`), outside CI |

`.ci/run` installs the apt and pip packages it uses and calls `make check`.
