# henmark-trip

henmark-trip is a trimmed nanowatt harvest controller, a hard macro on IHP SG13G2 for a wearable sensor patch. It watches the high node (VMEMS) of the Bennet doubler of an electrostatic MEMS vibration harvester through a trimmed capacitive divider. A bulk-driven comparator in weak inversion closes a current-limited hv PMOS switch from VMEMS into a 33 nF storage capacitor when VMEMS rises through 3.0 V, and opens it again about 115 mV lower (D times the 30.9 mV of hysteresis from bench hysteresis, schematic). The whole macro draws 6.6 nW at typical against a limit of 8 nW (schematic, bench quiescent in the CI run below).

```
 MEMS C(x) and doubler capacitors (off chip)
      |P1 |P2
  [doubler]--VMEMS--+------------------------+------[harvest_switch]---- VSTORE
                    |                        |               ^ HGATE (VMEMS domain)
             [series switch]          [level_shifter x2]-----+
                    | VTOP                   ^ TRIP, SAMPLE (1.2 V domain)
             [cap_array + trim]--VDIV-->[comparator]--TRIP    <- VREF, IBIAS via [bias_mirror]
                    | reset switches
             [refresh_seq] <- CLK, REFRESH, RST_N             TRIM[3:0] -> trim switch gates
```

Every block is a hand-written SPICE subcircuit in `cells/` on the kit's devices, and the sequencer is SystemVerilog in `rtl/`, synthesised to sg13g2 cells and simulated as transistors in the whole-macro benches. The sensing core (comparator, bias_mirror and the divider's cap_array) is drawn by `layout/sense_core.py` with gdstk from the kit's PCells, checked by DRC and LVS, and every bench that holds those cells simulates their extraction. `doc/datasheet.md` describes the design, its ports and operation, `doc/design_review.rst` the review findings and what covers each, and `doc/failures.md` the design failures met on the way.

## Results

RESULTS_PLACEHOLDER

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in `$PDK_ROOT`, KLayout (for the kit's PCells and its DRC deck), Magic and Netgen (through `signoff`), Yosys (with its built-in read_slang), Icarus Verilog, Python 3 with pytest, NumPy, Matplotlib, gdstk and the klayout module, and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/henmark_trip.toml` judges every row of the specification at every corner and prints a verdict as its last line, and `signoff run signoff/sense_core.toml` judges the drawn sensing core. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Commands

On a fresh machine with the tools above:

| command | what it does |
|---|---|
| `make run` | builds the sequencer netlist, then runs the whole macro at typical, the ramp and the 20-period harvest, and prints their figures |
| `make layout` | draws the sensing core's three cells into `build/gds/`, each PCell in its own KLayout run |
| `make merged` | extracts the drawn array and merges its parallel units into one device per plate pair (`build/merged/cap_array.spice`) |
| `make snapshot` | the PNG of each drawn cell in `doc/` |
| `make check` | everything CI does: builds the netlist, the layout, the merged extraction and the device tables from source, runs pytest, runs `signoff run` whole on `signoff/henmark_trip.toml` and `signoff/sense_core.toml`, and prints `signoff/pending` |
| `make vstore-sweep` | the ramp with VSTORE precharged to 0, 1.5 and 2.9 V, outside CI |
| `make crossings` | the shortest bench of each block at the crossings of supply, temperature and passive corners (`benches/crossings.toml`), outside CI |

`.ci/run` installs the apt and pip packages it uses and calls `make check`.
